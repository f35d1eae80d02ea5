lw_slope operating point and tail headroom

* supplies and inputs
vdda vdda 0 {vdd}
vpd pd 0 0
vref vref_src 0 0.7
rref vref_src vref 1k
vrst vrst_src 0 0.23
rrst vrst_src vrst 1k
vrst_ctl rst 0 {vdd}
vtrim_high trim_high 0 {vdd}
rtrim6 trim_high t6 1k
rtrim_low t0 0 1k
rtrim1 t1 0 1k
rtrim2 t2 0 1k
rtrim3 t3 0 1k
rtrim4 t4 0 1k
rtrim5 t5 0 1k

* loop with its real bias and load
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda 0 pd ib_ref vref iref lw_slope
xramp vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xload_sig ib_sig ib_sig vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_ramp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_cmp ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.control
op

* tail and pair operating point
* Devices are read by instance name, so run this on the schematic once lw_slope is drawn.
let tail_vds = @m.xslope.xmtl.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xslope.xmtl.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = (tail_vds - tail_vdsat) * 1e3
let tail_current = @m.xslope.xmtl.msky130_fd_pr__nfet_01v8[id] * 1e6
let pair_vds = @m.xslope.xm2.msky130_fd_pr__nfet_01v8[vds]
let pair_vdsat = @m.xslope.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = (pair_vds - pair_vdsat) * 1e3
let pair_vgs = @m.xslope.xm2.msky130_fd_pr__nfet_01v8[vgs]
let pair_vth = @m.xslope.xm2.msky130_fd_pr__nfet_01v8[vth]
let pair_overdrive = (pair_vgs - pair_vth) * 1e3
let gate_level = v(xslope.gate)
let switch_drop = (v(vdda) - v(xslope.src)) * 1e3
echo "tail_ua = $&tail_current"
echo "tail_vds_v = $&tail_vds"
echo "tail_vdsat_v = $&tail_vdsat"
echo "tail_margin_mv = $&tail_margin"
echo "pair_margin_mv = $&pair_margin"
echo "pair_overdrive_mv = $&pair_overdrive"
echo "gate_v = $&gate_level"
echo "switch_drop_mv = $&switch_drop"
.endc
.end
