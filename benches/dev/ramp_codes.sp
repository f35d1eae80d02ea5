ramp current against trim code
vdd vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_src pd 1k
vref vrefs 0 0.7
rref vrefs vref 1k
vrst vrsts 0 0.23
rrst vrsts vrst 1k
vr rst 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
xb vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xs vdda 0 pd ib_ref vref iref lw_slope
xr vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xl1 ib_sig ib_sig vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl2 ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl3 ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.options method=gear
.save i(vrst) v(vdda)
.control
* codes 0, 63, 64, 127 by bit pattern
tran 2n 2u 0 10n
meas tran i0 avg i(vrst) from=1.8u to=2u
set si0 = $&i0
let vhigh = v(vdda)[0]
set high = $&vhigh
foreach b vt0 vt1 vt2 vt3 vt4 vt5
  alter $b dc = $high
end
tran 2n 2u 0 10n
meas tran i63 avg i(vrst) from=1.8u to=2u
set si63 = $&i63
foreach b vt0 vt1 vt2 vt3 vt4 vt5
  alter $b dc = 0
end
alter vt6 dc = $high
tran 2n 2u 0 10n
meas tran i64 avg i(vrst) from=1.8u to=2u
set si64 = $&i64
foreach b vt0 vt1 vt2 vt3 vt4 vt5
  alter $b dc = $high
end
tran 2n 2u 0 10n
meas tran i127 avg i(vrst) from=1.8u to=2u
set si127 = $&i127
let i0 = $si0
let i63 = $si63
let i64 = $si64
let i127 = $si127
let lsb = (i127 - i0)/127
let dnl = ((i64 - i63)/lsb - 1)
let frac0 = i0/(i0 + 63.5*lsb)
let frac127 = i127/(i0 + 63.5*lsb)
echo "lsb_na = $&lsb"
echo "dnl_carry = $&dnl"
echo "frac0 = $&frac0"
echo "frac127 = $&frac127"
.endc
.end
