lw_slope loop and operating point
vdd vdda 0 {vdd}
vpd pd 0 0
vref vrefs 0 dc 0.7 ac 0
rref vrefs vref 1k
xb vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xs vdda 0 pd ib_ref vref iref lw_slope
xd iref iref 0 0 sky130_fd_pr__nfet_01v8 W=212 L=4 ad=61 as=61 pd=425 ps=425 nf=1
vl vdda l1 0
xl1 ib_sig ib_sig l1 l1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl2 ib_ramp ib_ramp l1 l1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl3 ib_cmp ib_cmp l1 l1 sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* loop opened in ac by shorting the pair's tail and mirror
ck1 xs.tail 0 1
ck2 xs.mir vdda 1
iinj 0 xs.gate dc 0 ac 1
.control
op
let ivr = v(xs.fb)/70e3*1e6
echo "vfb = $&v(xs.fb)"
echo "vgate = $&v(xs.gate)"
echo "vtail = $&v(xs.tail)"
echo "vmir = $&v(xs.mir)"
echo "viref = $&v(iref)"
echo "vib = $&v(ib_ref)"
ac dec 20 1 10g
let zk = v(xs.gate)
alter ck1 1e-18
alter ck2 1e-18
ac dec 20 1 10g
let zc = v(xs.gate)
let t = ac1.zk/zc - 1
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0 find tdb at=10
meas ac p0 find tph at=10
meas ac ugf when tdb=0
meas ac ph find tph when tdb=0
let pm = 180 + ph
echo "pm_deg = $&pm"
alter iinj ac = 0
alter vref ac = 1
ac dec 20 1 10g
let h = v(xs.fb)/v(vref)
let t2 = h/(1-h)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac ugf2 when t2db=0
meas ac ph2 find t2ph when t2db=0
let pm2 = 180 + ph2
echo "pm_closed = $&pm2"
.endc
.end
