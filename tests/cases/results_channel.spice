* results table test: channel with the drawn ramp inside
.subckt results_channel VDDA VSS PD
xbias VDDA VSS PD ib_sig ib_ramp ib_cmp ib_ref lw_bias
xramp VDDA VSS PD iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
.ends
