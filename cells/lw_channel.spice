* lulwilk channel
.subckt lw_channel VDDA VDDD VSS VSIG VZERO VREF VRST PD S_SIG S_ZERO S_REF RAMP_RST T0 T1 T2 T3 T4 T5 T6 CMP

* control buffers on VDDD
XBPD PD VSS VSS VDDD VDDD pd_b sky130_fd_sc_hd__buf_2
XBSSIG S_SIG VSS VSS VDDD VDDD s_sig_b sky130_fd_sc_hd__buf_2
XBSZERO S_ZERO VSS VSS VDDD VDDD s_zero_b sky130_fd_sc_hd__buf_2
XBSREF S_REF VSS VSS VDDD VDDD s_ref_b sky130_fd_sc_hd__buf_2
XBRST RAMP_RST VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__buf_2
XBT0 T0 VSS VSS VDDD VDDD t0_b sky130_fd_sc_hd__buf_2
XBT1 T1 VSS VSS VDDD VDDD t1_b sky130_fd_sc_hd__buf_2
XBT2 T2 VSS VSS VDDD VDDD t2_b sky130_fd_sc_hd__buf_2
XBT3 T3 VSS VSS VDDD VDDD t3_b sky130_fd_sc_hd__buf_2
XBT4 T4 VSS VSS VDDD VDDD t4_b sky130_fd_sc_hd__buf_2
XBT5 T5 VSS VSS VDDD VDDD t5_b sky130_fd_sc_hd__buf_2
XBT6 T6 VSS VSS VDDD VDDD t6_b sky130_fd_sc_hd__buf_2

* bias and slope reference
XBIAS VDDA VSS pd_b ib_sig ib_ramp ib_cmp ib_ref lw_bias
XSLOPE VDDA VSS pd_b ib_ref VREF iref lw_slope

* held sample and ramp
XSAMPLE VDDA VSS VSIG VZERO VREF s_sig_b s_zero_b s_ref_b vhold lw_sample
XRAMP VDDA VSS pd_b iref t0_b t1_b t2_b t3_b t4_b t5_b t6_b rst_b VRST ramp lw_ramp

* signal and replica followers
XFOLLOW VDDA VSS pd_b ib_sig ib_ramp vhold ramp vf_sig vf_ramp lw_follower_pair

* comparator and its return buffer
XCOMP VDDA VSS pd_b ib_cmp vf_ramp vf_sig cmp_a lw_comp
XBCMP cmp_a VSS VSS VDDD VDDD CMP sky130_fd_sc_hd__buf_2

* estimated wire loads
CWVHOLD vhold VSS 10f
CWRAMP ramp VSS 10f
CWFSIG vf_sig VSS 15f
CWFRAMP vf_ramp VSS 15f
CWCMP cmp_a VSS 5f
CWIREF iref VSS 20f
CWPD pd_b VSS 30f
CWIBSIG ib_sig VSS 20f
CWIBRAMP ib_ramp VSS 20f
CWIBCMP ib_cmp VSS 20f
CWIBREF ib_ref VSS 20f
.ends
