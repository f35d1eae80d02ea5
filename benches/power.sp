lulwilk active power
* One mid-scale conversion with the controller in d_cosim. The blocks are connected as in
* lw_channel, each on its own VDDA meter, so that every block's current can be printed.

* supplies and block meters
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VMBIAS vdda a_bias 0
VMSLOPE vdda a_slope 0
VMSAMPLE vdda a_sample 0
VMFOLLOW vdda a_follow 0
VMRAMP vdda a_ramp 0
VMCOMP vdda a_comp 0

* bench levels through their source resistance
VSIGS vsig_s 0 0.495
RSIG vsig_s vsig 5k
VZEROS vzero_s 0 0.25
RZERO vzero_s vzero 1k
VREFS vref_s 0 0.70
RREF vref_s vref 1k
VRSTS vrst_s 0 0.23
RRST vrst_s vrst 200

* controller under Icarus, its clock inside; trim 64, ZERO 17, signal selected
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lw_cosim.vvp"] delay=10p
actrl [d_rst_n d_trig d_low d_low d_low d_cmp
+ d_write d_one d_low d_low d_low d_low d_low d_low
+ d_write d_low d_low d_low d_low d_low d_low d_one d_low d_low d_low d_one
+ d_low d_low]
+ [d_pd d_ramp_rst d_s_sig d_s_zero d_s_ref d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_done d_busy d_ovf d_missed d_cal_done d_cal_fail
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] controller

* bench strobes with real edges
VLOW a_low 0 0
VONE a_one 0 PWL(0 0 40n 0 40.1n {vdd})
VRST_N a_rst_n 0 PWL(0 0 20n 0 20.1n {vdd})
VWRITE a_write 0 PWL(0 0 60n 0 60.1n {vdd} 68n {vdd} 68.1n 0)
VTRIG a_trig 0 PWL(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0)
.model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ain [a_low a_one a_rst_n a_write a_trig cmp] [d_low d_one d_rst_n d_write d_trig d_cmp] in_bridge

* PD held high while reset is low
* ngspice solves the operating point before the controller has run, with its outputs low,
* so without this the channel would start awake.
.model hold_gate d_or(rise_delay=10p fall_delay=10p)
ahold [d_pd ~d_rst_n] d_pd_held hold_gate

.model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
aout [d_pd_held d_ramp_rst d_s_sig d_s_zero d_s_ref d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6]
+ [pd ramp_rst s_sig s_zero s_ref t0 t1 t2 t3 t4 t5 t6] out_bridge
.model flag_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
aflag [d_done d_trig] [done trig] flag_bridge

* control buffers on VDDD
XBPD pd 0 0 vddd vddd pd_b sky130_fd_sc_hd__buf_2
XBSSIG s_sig 0 0 vddd vddd s_sig_b sky130_fd_sc_hd__buf_2
XBSZERO s_zero 0 0 vddd vddd s_zero_b sky130_fd_sc_hd__buf_2
XBSREF s_ref 0 0 vddd vddd s_ref_b sky130_fd_sc_hd__buf_2
XBRST ramp_rst 0 0 vddd vddd rst_b sky130_fd_sc_hd__buf_2
XBT0 t0 0 0 vddd vddd t0_b sky130_fd_sc_hd__buf_2
XBT1 t1 0 0 vddd vddd t1_b sky130_fd_sc_hd__buf_2
XBT2 t2 0 0 vddd vddd t2_b sky130_fd_sc_hd__buf_2
XBT3 t3 0 0 vddd vddd t3_b sky130_fd_sc_hd__buf_2
XBT4 t4 0 0 vddd vddd t4_b sky130_fd_sc_hd__buf_2
XBT5 t5 0 0 vddd vddd t5_b sky130_fd_sc_hd__buf_2
XBT6 t6 0 0 vddd vddd t6_b sky130_fd_sc_hd__buf_2

* the blocks
XBIAS a_bias 0 pd_b ib_sig ib_ramp ib_cmp ib_ref lw_bias
XSLOPE a_slope 0 pd_b ib_ref vref iref lw_slope
XSAMPLE a_sample 0 vsig vzero vref s_sig_b s_zero_b s_ref_b vhold lw_sample
XFOLLOW a_follow 0 pd_b ib_sig ib_ramp vhold ramp vf_sig vf_ramp lw_follower_pair
XRAMP a_ramp 0 pd_b iref t0_b t1_b t2_b t3_b t4_b t5_b t6_b rst_b vrst ramp lw_ramp
XCOMP a_comp 0 pd_b ib_cmp vf_ramp vf_sig cmp_a lw_comp
XBCMP cmp_a 0 0 vddd vddd cmp sky130_fd_sc_hd__buf_2

* estimated wire loads
CWVHOLD vhold 0 10f
CWRAMP ramp 0 10f
CWFSIG vf_sig 0 15f
CWFRAMP vf_ramp 0 15f
CWCMP cmp_a 0 5f
CWIREF iref 0 20f
CWPD pd_b 0 30f
CWIBSIG ib_sig 0 20f
CWIBRAMP ib_ramp 0 20f
CWIBCMP ib_cmp 0 20f
CWIBREF ib_ref 0 20f
* estimated controller input load
CCMP cmp 0 5f

.control
save v(vdda) i(VDDA) i(VMBIAS) i(VMSLOPE) i(VMSAMPLE) i(VMFOLLOW) i(VMRAMP) i(VMCOMP) v(done) v(trig) v(cmp)
tran 5n 5.9u 0 5n

* find the awake window, from the trigger to done
meas tran trigger_at when v(trig)=0.5 rise=1
meas tran done_at when v(done)=0.5 rise=1

* average each meter over that window
meas tran idd avg i(VDDA) from=$&trigger_at to=$&done_at
meas tran supply avg v(vdda) from=$&trigger_at to=$&done_at
meas tran ibias avg i(VMBIAS) from=$&trigger_at to=$&done_at
meas tran islope avg i(VMSLOPE) from=$&trigger_at to=$&done_at
meas tran isample avg i(VMSAMPLE) from=$&trigger_at to=$&done_at
meas tran ifollow avg i(VMFOLLOW) from=$&trigger_at to=$&done_at
meas tran iramp avg i(VMRAMP) from=$&trigger_at to=$&done_at
meas tran icomp avg i(VMCOMP) from=$&trigger_at to=$&done_at
let power = -idd * supply * 1e3
let bias = ibias * 1e6
let slope = islope * 1e6
let sample = isample * 1e6
let follow = ifollow * 1e6
let ramp = iramp * 1e6
let comp = icomp * 1e6
let trigger_us = trigger_at * 1e6
let done_us = done_at * 1e6
echo "power_mw = $&power"
echo "bias_ua = $&bias"
echo "slope_ua = $&slope"
echo "sample_ua = $&sample"
echo "followers_ua = $&follow"
echo "ramp_ua = $&ramp"
echo "comp_ua = $&comp"
echo "trigger_us = $&trigger_us"
echo "done_us = $&done_us"
.endc
.end
