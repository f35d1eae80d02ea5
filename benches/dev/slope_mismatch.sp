ramp current and I_VR at code 64, for mismatch samples

* supplies and inputs
vdda vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_src pd 1k
vref vref_src 0 0.7
rref vref_src vref 1k
vrst vrst_src 0 0.23
rrst vrst_src vrst 1k

* Ramp held in reset at code 64, so the VRST source takes the whole ramp current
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

.options method=gear
.save i(vrst) i(vsense_iref) v(xslope.fb) v(vref) @r.xslope.xr1.rbody[i]

.control
tran 2n 3u 0 10n

* settled currents
meas tran ramp_current avg i(vrst) from=2.8u to=3u
meas tran copy_current avg i(vsense_iref) from=2.8u to=3u
meas tran pass_current avg @r.xslope.xr1.rbody[i] from=2.8u to=3u
meas tran feedback avg v(xslope.fb) from=2.8u to=3u
meas tran reference avg v(vref) from=2.8u to=3u

* figures, and each stage's share of the ramp current
let code64 = ramp_current * 1e6
let ivr = copy_current * 1e6
let ipass = abs(pass_current) * 1e6
let offset = (feedback - reference) * 1e3
let ramp_gain = ramp_current / copy_current
let copy_gain = copy_current / abs(pass_current)
let resistance = feedback / abs(pass_current) / 1e3
echo "code64_ua = $&code64"
echo "ivr_ua = $&ivr"
echo "ipass_ua = $&ipass"
echo "offset_mv = $&offset"
echo "ramp_gain = $&ramp_gain"
echo "copy_gain = $&copy_gain"
echo "r_kohm = $&resistance"
.endc
.end
