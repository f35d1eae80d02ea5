lw_bias start-up from zero current

* supply ramps of 1 us and 100 us with PD low, and PD release after 20 us asleep
vdd_a vdda_a 0 pwl(0 0 1u {vdd})
vdd_b vdda_b 0 pwl(0 0 100u {vdd})
vdd_c vdda_c 0 pwl(0 0 1u {vdd})
vpd_c pdsrc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.0001u 0)
rpd_c pdsrc pd_c 1k
rpd_a pd_a 0 1k
rpd_b pd_b 0 1k

* one bias for each case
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
* Gear integration, because the trapezoidal rule rings on source currents at breakpoints
.options method=gear

.control
tran 2n 110u 0 20n uic

* settle of every output to 1 % of its value at the end
let worst = 0
let dead = 0

* fast ramp
foreach probe vsa1 vsa2 vsa3 vsa4
  let current = i($probe)
  let final = current[length(current)-1]
  let t = vecmax(time * (abs(current - final) gt 0.01*abs(final))) - 1u
  let worst = max(worst, t)
  let dead = dead + (abs(final) lt 2u)
end

* slow ramp
foreach probe vsb1 vsb2 vsb3 vsb4
  let current = i($probe)
  let final = current[length(current)-1]
  let t = vecmax(time * (abs(current - final) gt 0.01*abs(final))) - 100u
  let worst = max(worst, t)
  let dead = dead + (abs(final) lt 2u)
end

* PD release
foreach probe vsc1 vsc2 vsc3 vsc4
  let current = i($probe)
  let final = current[length(current)-1]
  let t = vecmax(time * (abs(current - final) gt 0.01*abs(final))) - 20u
  let worst = max(worst, t)
  let dead = dead + (abs(final) lt 2u)
end

* a bias that never started reads as never settled
if dead > 0
  let worst = 1e-3
end
let settle = max(worst, 0) * 1e6
echo "start_us = $&settle"
.endc
.end
