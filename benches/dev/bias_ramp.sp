lw_bias supply ramp
vdd_b vdda_b 0 pwl(0 0 1u {vdd})
rpd_b pd_b 0 1k
xb vdda_b 0 pd_b sig_b ramp_b cmp_b ref_b lw_bias
vsb1 vdda_b sb1 0
xlb1 sig_b sig_b sb1 sb1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.options method=gear
.control
tran 2n 5u 0 20n uic
foreach t 0.2u 0.4u 0.6u 0.8u 1u 2u 5u
  meas tran vdd find v(vdda_b) at=$t
  meas tran isig find i(vsb1) at=$t
  meas tran vp find v(xb.vp) at=$t
  meas tran vn find v(xb.vn) at=$t
  meas tran arm find v(xb.arm) at=$t
  meas tran armb find v(xb.armb) at=$t
  meas tran si find v(xb.si) at=$t
end
.endc
.end
