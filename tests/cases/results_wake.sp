results table test: wake deck with the drawn ramp
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda 0 pd ib_ref vref iref lw_slope
xramp vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp
+ lw_ramp
.end
