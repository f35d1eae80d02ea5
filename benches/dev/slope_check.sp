lw_slope closed-loop check

* supplies and inputs
vdda vdda 0 {vdd}
vpd pd 0 0
vref vref_src 0 dc 0.7 ac 1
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

* chain with stand-in client diodes
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda 0 pd ib_ref vref iref_out lw_slope
vsense_iref iref_out iref 0
xramp vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xload_sig ib_sig ib_sig vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_ramp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_cmp ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.control
op
let error = (v(xslope.fb) - v(vref)) * 1e3
let copy = i(vsense_iref) * 1e6
echo "vfb_error_mv = $&error"
echo "iref_ua = $&copy"

* Loop gain from the closed-loop response VREF to the feedback node, T = H/(1 - H).
* It leaves out the mirror pole of the OTA, so it reads a few degrees above stability.sp.
ac dec 20 1 10g
let closed = v(xslope.fb)/v(vref)
let loop = closed/(1 - closed)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_phase when loop_db=0 fall=1
let margin = 180 + phase
echo "pm_closed_deg = $&margin"
.endc
.end
