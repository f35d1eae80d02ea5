lw_bias PD release
vdd_c vdda_c 0 {vdd}
vpd_c pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpd_c pdsrc pd_c 1k
xc vdda_c 0 pd_c sig_c ramp_c cmp_c ref_c lw_bias
vsc1 vdda_c sc1 0
xlc1 sig_c sig_c sc1 sc1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlc2 ramp_c ramp_c vdda_c vdda_c sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlc3 cmp_c cmp_c vdda_c vdda_c sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlc4 ref_c ref_c vdda_c vdda_c sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.options method=gear
.control
tran 1n 3u 0 5n
foreach t 1.01u 1.02u 1.03u 1.05u 1.07u 1.1u 1.15u 1.2u 1.25u 1.3u 1.35u 1.4u 1.5u 2u 3u
  echo "at $t"
  meas tran q find i(vsc1) at=$t
  meas tran q find v(xc.vp) at=$t
  meas tran q find v(xc.vn) at=$t
  meas tran q find v(xc.arm) at=$t
end
.endc
.end
