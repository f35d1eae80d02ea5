offset of the signal path against the ramp path, for mismatch samples

* supplies, awake from the start
vdda vdda 0 {vdd}
vpd pd 0 0

* held level and a ramp at the channel's slope, 0.125 V/us through 0.5 V
vhold hold_src 0 0.5
rhold hold_src hold 5k
vramp ramp_src 0 pwl(0 0.45 1.5u 0.45 2.3u 0.55)
rramp ramp_src ramp 1k

* bias, both followers and the comparator, as in lw_channel
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xload_ref ib_ref ib_ref vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xfollow vdda 0 pd ib_sig ib_ramp hold ramp vf_sig vf_ramp lw_follower_pair
xcomp vdda 0 pd ib_cmp vf_ramp vf_sig cmp lw_comp
xcmp_load cmp 0 0 vdda vdda cmp_out sky130_fd_sc_hd__buf_2

.save v(vdda) v(ramp) v(hold) v(vf_sig) v(vf_ramp) v(cmp)

.control
tran 1n 2.4u 0 2n

* trip level of the ramp input, and each stage's share
let halfway = v(vdda)[0] / 2
set half = "$&halfway"
meas tran t_trip when v(cmp)=$half rise=1
meas tran level find v(ramp) at=$&t_trip
meas tran held find v(hold) at=$&t_trip
meas tran t_equal when v(ramp)=0.5 cross=1
meas tran fsig_equal find v(vf_sig) at=$&t_equal
meas tran framp_equal find v(vf_ramp) at=$&t_equal
meas tran fsig_trip find v(vf_sig) at=$&t_trip
meas tran framp_trip find v(vf_ramp) at=$&t_trip
let total = (level - held) * 1e3
let followers = (framp_equal - fsig_equal) * 1e3
let comparator = (framp_trip - fsig_trip) * 1e3
echo "offset_mv = $&total"
echo "follower_mv = $&followers"
echo "comp_mv = $&comparator"
.endc
.end
