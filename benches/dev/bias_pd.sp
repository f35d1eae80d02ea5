lw_bias PD release
vdd_c vdda_c 0 pwl(0 0 1u {vdd})
vpd_c pdsrc 0 pwl(0 0 1u {vdd} 5u {vdd} 5.0001u 0)
rpd_c pdsrc pd_c 1k
xc vdda_c 0 pd_c sig_c ramp_c cmp_c ref_c lw_bias
vsc1 vdda_c sc1 0
xlc1 sig_c sig_c sc1 sc1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.control
tran 2n 15u 0 20n uic
foreach t 4.9u 5.05u 5.2u 5.5u 6u 7u 9u 12u 15u
  let k = 0
  meas tran isig find i(vsc1) at=$t
  meas tran vp find v(xc.vp) at=$t
  meas tran vn find v(xc.vn) at=$t

  meas tran pdb find v(xc.pdb) at=$t
end
.endc
.end
