lw_bias start-up from zero current

* supply ramps of 1 us and 100 us with PD low, and PD release after 20 us asleep
vdd_a vdda_a 0 pwl(0 0 1u {vdd})
vdd_b vdda_b 0 pwl(0 0 100u {vdd})
vdd_c vdda_c 0 pwl(0 0 1u {vdd})
vpd_c pdsrc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.0001u 0)
rpd_c pdsrc pd_c 1k
rpd_a pd_a 0 1k
rpd_b pd_b 0 1k

* bias under test, one a case
xa vdda_a 0 pd_a sig_a ramp_a cmp_a ref_a lw_bias
xb vdda_b 0 pd_b sig_b ramp_b cmp_b ref_b lw_bias
xc vdda_c 0 pd_c sig_c ramp_c cmp_c ref_c lw_bias

* client input diodes, stand-ins for the real clients
.subckt client5 ib vdda
xp ib ib vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends
.subckt client10 ib vdda
xp ib ib vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
.ends
vsa1 vdda_a sa1 0
xla1 sig_a sa1 client5
vsa2 vdda_a sa2 0
xla2 ramp_a sa2 client5
vsa3 vdda_a sa3 0
xla3 cmp_a sa3 client10
vsa4 vdda_a sa4 0
xla4 ref_a sa4 client5
vsb1 vdda_b sb1 0
xlb1 sig_b sb1 client5
vsb2 vdda_b sb2 0
xlb2 ramp_b sb2 client5
vsb3 vdda_b sb3 0
xlb3 cmp_b sb3 client10
vsb4 vdda_b sb4 0
xlb4 ref_b sb4 client5
vsc1 vdda_c sc1 0
xlc1 sig_c sc1 client5
vsc2 vdda_c sc2 0
xlc2 ramp_c sc2 client5
vsc3 vdda_c sc3 0
xlc3 cmp_c sc3 client10
vsc4 vdda_c sc4 0
xlc4 ref_c sc4 client5

.save i(vsa1) i(vsa2) i(vsa3) i(vsa4) i(vsb1) i(vsb2) i(vsb3) i(vsb4) i(vsc1) i(vsc2) i(vsc3) i(vsc4)

.options method=gear gmin=1e-15
.control
tran 2n 110u 0 20n uic

* settle of each output to 1 % of its last value, from the end of its ramp or PD edge
let worst = 0
let dead = 0
let fa1 = i(vsa1)[length(time)-1]
let t = vecmax(time * (abs(i(vsa1) - fa1) gt 0.01*abs(fa1))) - 1u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fa1) lt 2u)
let fa2 = i(vsa2)[length(time)-1]
let t = vecmax(time * (abs(i(vsa2) - fa2) gt 0.01*abs(fa2))) - 1u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fa2) lt 2u)
let fa3 = i(vsa3)[length(time)-1]
let t = vecmax(time * (abs(i(vsa3) - fa3) gt 0.01*abs(fa3))) - 1u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fa3) lt 2u)
let fa4 = i(vsa4)[length(time)-1]
let t = vecmax(time * (abs(i(vsa4) - fa4) gt 0.01*abs(fa4))) - 1u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fa4) lt 2u)

let fb1 = i(vsb1)[length(time)-1]
let t = vecmax(time * (abs(i(vsb1) - fb1) gt 0.01*abs(fb1))) - 100u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fb1) lt 2u)
let fb2 = i(vsb2)[length(time)-1]
let t = vecmax(time * (abs(i(vsb2) - fb2) gt 0.01*abs(fb2))) - 100u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fb2) lt 2u)
let fb3 = i(vsb3)[length(time)-1]
let t = vecmax(time * (abs(i(vsb3) - fb3) gt 0.01*abs(fb3))) - 100u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fb3) lt 2u)
let fb4 = i(vsb4)[length(time)-1]
let t = vecmax(time * (abs(i(vsb4) - fb4) gt 0.01*abs(fb4))) - 100u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fb4) lt 2u)

let fc1 = i(vsc1)[length(time)-1]
let t = vecmax(time * (abs(i(vsc1) - fc1) gt 0.01*abs(fc1))) - 20u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fc1) lt 2u)
let fc2 = i(vsc2)[length(time)-1]
let t = vecmax(time * (abs(i(vsc2) - fc2) gt 0.01*abs(fc2))) - 20u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fc2) lt 2u)
let fc3 = i(vsc3)[length(time)-1]
let t = vecmax(time * (abs(i(vsc3) - fc3) gt 0.01*abs(fc3))) - 20u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fc3) lt 2u)
let fc4 = i(vsc4)[length(time)-1]
let t = vecmax(time * (abs(i(vsc4) - fc4) gt 0.01*abs(fc4))) - 20u
let worst = max(worst, t)
echo "tdbg = $&t"
let dead = dead + (abs(fc4) lt 2u)

* a bias that never started reads as never settled
if dead > 0
  let worst = 1e-3
end
let start = max(worst, 0) * 1e6
echo "dead = $&dead"
let ic = i(vsc1)
let ec = abs(ic - fc1) gt 0.01*abs(fc1)
let tt = time*ec
meas tran tmx max tt
meas tran imx max ic from=25u to=110u
meas tran imn min ic from=25u to=110u
meas tran tmn when ic=3.4u cross=last
foreach t 19u 21u 25u 50u 99u 101u 109u
 meas tran ic find i(vsc1) at=$t
 meas tran ia find i(vsa1) at=$t
 meas tran ib find i(vsb1) at=$t
end
echo "start_us = $&start"
.endc
.end
