block supply currents awake and asleep

* one supply a block
vdda_bias vdda_bias 0 {vdd}
vdda_slope vdda_slope 0 {vdd}
vdda_ramp vdda_ramp 0 {vdd}
vdda_load vdda_load 0 {vdd}

* asleep until 5 us
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
rpd pd_src pd 1k

* inputs, ramp in reset at mid code
vref vref_src 0 0.7
rref vref_src vref 1k
vrst vrst_src 0 0.23
rrst vrst_src vrst 1k
vrst_ctl rst 0 {vdd}
vtrim_high trim_high 0 {vdd}
rtrim6 trim_high t6 1k
rtrim_low t0 0 1k
rtrim1 t1 0 1k
rtrim2 t2 0 1k
rtrim3 t3 0 1k
rtrim4 t4 0 1k
rtrim5 t5 0 1k

* chain with stand-in client diodes
xbias vdda_bias 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda_slope 0 pd ib_ref vref iref lw_slope
xramp vdda_ramp 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xload_sig ib_sig ib_sig vdda_load vdda_load sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_ramp ib_ramp ib_ramp vdda_load vdda_load sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_cmp ib_cmp ib_cmp vdda_load vdda_load sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.options method=gear
.control
tran 2n 8u 0 10n
meas tran bias_asleep avg i(vdda_bias) from=4u to=4.9u
meas tran bias_awake avg i(vdda_bias) from=7.5u to=8u
let asleep_na = -bias_asleep * 1e9
let awake_ua = -bias_awake * 1e6
echo "bias_asleep_na = $&asleep_na"
echo "bias_awake_ua = $&awake_ua"
meas tran slope_asleep avg i(vdda_slope) from=4u to=4.9u
meas tran slope_awake avg i(vdda_slope) from=7.5u to=8u
let asleep_na = -slope_asleep * 1e9
let awake_ua = -slope_awake * 1e6
echo "slope_asleep_na = $&asleep_na"
echo "slope_awake_ua = $&awake_ua"
meas tran ramp_asleep avg i(vdda_ramp) from=4u to=4.9u
meas tran ramp_awake avg i(vdda_ramp) from=7.5u to=8u
let asleep_na = -ramp_asleep * 1e9
let awake_ua = -ramp_awake * 1e6
echo "ramp_asleep_na = $&asleep_na"
echo "ramp_awake_ua = $&awake_ua"
.endc
.end
