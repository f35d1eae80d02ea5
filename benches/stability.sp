lw_slope loop gain and phase margin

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

* Blackman's relation at the OTA output: T = Z_open/Z_closed - 1. The loop is opened
* in ac alone by 1 F on the pair's tail and mirror, so the operating point is kept.
copen_tail xslope.tail 0 1
copen_mirror xslope.mir vdda 1
iprobe 0 xslope.gate dc 0 ac 1

.control
op

* impedance at the OTA output, loop open
ac dec 20 1 10g
let z_open = v(xslope.gate)

* same, loop closed
alter copen_tail 1e-18
alter copen_mirror 1e-18
ac dec 20 1 10g
let z_closed = v(xslope.gate)

* loop gain and its margin at unity gain
let loop = ac1.z_open/z_closed - 1
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase when loop_db=0 fall=1
let margin = 180 + phase_deg
echo "pm_deg = $&margin"
.endc
.end
