lw_cosim smoke test, one conversion of the controller in d_cosim

* Digital level of the bench
.param vdig=1.8

* Controller under Icarus
* The wrapper makes its own 250 MHz clock, so its first rising edge is at 2 ns and then every 4 ns.
* Every output reads 0 at the operating point and takes its reset value at the first time step,
* where d_cosim warns once of an impossible delay.
.model controller d_cosim simulation="ivlng" sim_args=["build/rtl/lw_cosim.vvp"] delay=10p
actrl [d_rst_n d_trig d_low d_low d_low d_cmp
+      d_write d_one d_low d_low d_one d_low d_one d_one
+      d_write d_low d_low d_low d_low d_low d_low d_one d_low d_low d_low d_one
+      d_low d_read]
+     [d_pd d_ramp_rst d_s_sig d_s_zero d_s_ref
+      d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+      d_done d_busy d_ovf d_missed d_cal_done d_cal_fail
+      d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+     controller

* Input edges
* rst_n rises at 20 ns. trim_in = 75 and zero_in = 17 are written by one strobe across the
* edges at 62 and 66 ns. The trigger is sampled at 102 ns, so the ramp is released at 1610 ns
* and the count starts at 1702 ns. cmp crosses at 3771.05 ns, in count cycle 517.
vlow a_low 0 0
vone a_one 0 pwl(0 0 40n 0 40.1n {vdig})
vrst a_rst_n 0 pwl(0 0 20n 0 20.1n {vdig})
vwrite a_write 0 pwl(0 0 60n 0 60.1n {vdig} 68n {vdig} 68.1n 0)
vtrig a_trig 0 pwl(0 0 100n 0 100.1n {vdig} 140n {vdig} 140.1n 0)
vcmp a_cmp 0 pwl(0 0 3771n 0 3771.1n {vdig} 5850n {vdig} 5850.1n 0)
vread a_read 0 pwl(0 0 5900n 0 5900.1n {vdig})

* Input bridges
* Equal thresholds leave no unknown band, so an input never passes through x.
.model in_bridge adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)
ain [a_low a_one a_rst_n a_write a_trig a_cmp a_read]
+   [d_low d_one d_rst_n d_write d_trig d_cmp d_read] in_bridge

* Output bridges
.model out_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
aout [d_pd d_ramp_rst d_s_sig d_s_zero d_s_ref d_done d_busy d_ovf d_missed
+     d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+     d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+    [pd ramp_rst s_sig s_zero s_ref done busy ovf missed
+     trim6 trim5 trim4 trim3 trim2 trim1 trim0
+     data9 data8 data7 data6 data5 data4 data3 data2 data1 data0] out_bridge

.tran 10n 6u

.control
set num_threads=1
run

* Decode the data field
let trim = 64*v(trim6) + 32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)
let data = 512*v(data9) + 256*v(data8) + 128*v(data7) + 64*v(data6) + 32*v(data5)
+          + 16*v(data4) + 8*v(data3) + 4*v(data2) + 2*v(data1) + v(data0)

* Read result before the select moves and raw after
meas tran result_read find data at=5880n
meas tran raw_read find data at=5990n
meas tran trim_read find trim at=5990n
meas tran ovf_read find v(ovf) at=5990n
meas tran done_read find v(done) at=5990n

* Time the controls
meas tran pd_fall_time when v(pd)=0.5 fall=1
meas tran switch_open_time when v(s_sig)=0.5 fall=1
meas tran ramp_release_time when v(ramp_rst)=0.5 fall=1
meas tran done_rise_time when v(done)=0.5 rise=1

let pd_fall = pd_fall_time * 1e9
let switch_open = switch_open_time * 1e9
let ramp_release = ramp_release_time * 1e9
let done_rise = done_rise_time * 1e9
let points = length(time)
echo "raw = $&raw_read"
echo "result = $&result_read"
echo "trim = $&trim_read"
echo "ovf = $&ovf_read"
echo "done = $&done_read"
echo "pd_fall_ns = $&pd_fall"
echo "switch_open_ns = $&switch_open"
echo "ramp_release_ns = $&ramp_release"
echo "done_rise_ns = $&done_rise"
echo "time_points = $&points"
rusage time
.endc

.end
