lw_ramp current at codes 0, 63, 64 and 127

* supplies and inputs, ramp held in reset
vdda vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_src pd 1k
vref vref_src 0 0.7
rref vref_src vref 1k
vrst vrst_src 0 0.23
rrst vrst_src vrst 1k
vrst_ctl rst 0 {vdd}

* trim code, set between runs
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0

* chain with stand-in client diodes
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda 0 pd ib_ref vref iref lw_slope
xramp vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xload_sig ib_sig ib_sig vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_ramp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_cmp ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.options method=gear
.save i(vrst) v(vdda) v(xramp.co) v(xramp.vb)

.control
* code 0
tran 2n 2u 0 10n
meas tran current avg i(vrst) from=1.8u to=2u
set code0 = $&current
let supply = v(vdda)[0]
set high = $&supply

* code 63
foreach bit vt0 vt1 vt2 vt3 vt4 vt5
  alter $bit dc = $high
end
tran 2n 2u 0 10n
meas tran current avg i(vrst) from=1.8u to=2u
set code63 = $&current

* code 64
foreach bit vt0 vt1 vt2 vt3 vt4 vt5
  alter $bit dc = 0
end
alter vt6 dc = $high
tran 2n 2u 0 10n
meas tran current avg i(vrst) from=1.8u to=2u
set code64 = $&current

* code 127
foreach bit vt0 vt1 vt2 vt3 vt4 vt5
  alter $bit dc = $high
end
tran 2n 2u 0 10n
meas tran current avg i(vrst) from=1.8u to=2u
set code127 = $&current
let headroom = v(vdda)[length(time)-1] - v(xramp.co)[length(time)-1]
echo "source_vds = $&headroom"
let vbias = v(xramp.vb)[length(time)-1]
echo "cascode_gate = $&vbias"

* fractions of nominal and the step at the major carry
let lsb = ($code127 - $code0)/127
let nominal = $code0 + 63.5*lsb
let low = $code0/nominal
let top = $code127/nominal
let carry = ($code64 - $code63)/lsb - 1
let mid_ua = $code64 * 1e6
echo "code0_frac = $&low"
echo "code127_frac = $&top"
echo "carry_dnl_lsb = $&carry"
echo "code64_ua = $&mid_ua"
.endc
.end
