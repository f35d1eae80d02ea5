lw_sample settling and hold step

.include ../cells/lw_bias.spice
.include ../cells/lw_follower_pair.spice

* supplies, awake from the start
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VPD pd 0 0

* zero and reference through 5 kOhm, one source for all copies
VZERO zero_src 0 0.25
VREF ref_src 0 0.70

* the replica followers' input, held at mid-span
VRAMP ramp_src 0 0.5
RRAMP ramp_src ramp_in 1k

* select drives with 100 ps edges into the kit buffers
VFAR far_in 0 pwl(0 0 100n 0 100.1n {vdd} 1000n {vdd} 1000.1n 0 1600n 0 1600.1n {vdd})
VSEL sel_in 0 pwl(0 0 1004n 0 1004.1n {vdd} 1500n {vdd} 1500.1n 0)

* breakpoints for the fine step, set in the control section
VSTEP step 0 pwl(0 0 1u 0)
RSTEP step 0 1meg

* Five copies, one level on VSIG each. A copy is charged from the input at the
* far end of the span, tracks VSIG, holds it, and goes back to the far input.

* level 0.25 V, far end on VREF
VSIG1 sig1_src 0 0.25
RSIG1 sig1_src sig1 5k
RZERO1 zero_src zero1 5k
RREF1 ref_src ref1 5k
XBS1 sel_in 0 0 vddd vddd s_sig1 sky130_fd_sc_hd__buf_2
XBZ1 0 0 0 vddd vddd s_zero1 sky130_fd_sc_hd__buf_2
XBR1 far_in 0 0 vddd vddd s_ref1 sky130_fd_sc_hd__buf_2
XS1 vdda 0 sig1 zero1 ref1 s_sig1 s_zero1 s_ref1 hold1 lw_sample
XB1 vdda 0 pd ib_sig1 ib_ramp1 ib_cmp1 ib_ref1 lw_bias
XLC1 ib_cmp1 ib_cmp1 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLF1 ib_ref1 ib_ref1 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XF1 vdda 0 pd ib_sig1 ib_ramp1 hold1 ramp_in out1 out_ramp1 lw_follower_pair

* level 0.37 V, far end on VREF
VSIG2 sig2_src 0 0.37
RSIG2 sig2_src sig2 5k
RZERO2 zero_src zero2 5k
RREF2 ref_src ref2 5k
XBS2 sel_in 0 0 vddd vddd s_sig2 sky130_fd_sc_hd__buf_2
XBZ2 0 0 0 vddd vddd s_zero2 sky130_fd_sc_hd__buf_2
XBR2 far_in 0 0 vddd vddd s_ref2 sky130_fd_sc_hd__buf_2
XS2 vdda 0 sig2 zero2 ref2 s_sig2 s_zero2 s_ref2 hold2 lw_sample
XB2 vdda 0 pd ib_sig2 ib_ramp2 ib_cmp2 ib_ref2 lw_bias
XLC2 ib_cmp2 ib_cmp2 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLF2 ib_ref2 ib_ref2 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XF2 vdda 0 pd ib_sig2 ib_ramp2 hold2 ramp_in out2 out_ramp2 lw_follower_pair

* level 0.50 V, far end on VZERO
VSIG3 sig3_src 0 0.50
RSIG3 sig3_src sig3 5k
RZERO3 zero_src zero3 5k
RREF3 ref_src ref3 5k
XBS3 sel_in 0 0 vddd vddd s_sig3 sky130_fd_sc_hd__buf_2
XBZ3 far_in 0 0 vddd vddd s_zero3 sky130_fd_sc_hd__buf_2
XBR3 0 0 0 vddd vddd s_ref3 sky130_fd_sc_hd__buf_2
XS3 vdda 0 sig3 zero3 ref3 s_sig3 s_zero3 s_ref3 hold3 lw_sample
XB3 vdda 0 pd ib_sig3 ib_ramp3 ib_cmp3 ib_ref3 lw_bias
XLC3 ib_cmp3 ib_cmp3 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLF3 ib_ref3 ib_ref3 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XF3 vdda 0 pd ib_sig3 ib_ramp3 hold3 ramp_in out3 out_ramp3 lw_follower_pair

* level 0.62 V, far end on VZERO
VSIG4 sig4_src 0 0.62
RSIG4 sig4_src sig4 5k
RZERO4 zero_src zero4 5k
RREF4 ref_src ref4 5k
XBS4 sel_in 0 0 vddd vddd s_sig4 sky130_fd_sc_hd__buf_2
XBZ4 far_in 0 0 vddd vddd s_zero4 sky130_fd_sc_hd__buf_2
XBR4 0 0 0 vddd vddd s_ref4 sky130_fd_sc_hd__buf_2
XS4 vdda 0 sig4 zero4 ref4 s_sig4 s_zero4 s_ref4 hold4 lw_sample
XB4 vdda 0 pd ib_sig4 ib_ramp4 ib_cmp4 ib_ref4 lw_bias
XLC4 ib_cmp4 ib_cmp4 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLF4 ib_ref4 ib_ref4 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XF4 vdda 0 pd ib_sig4 ib_ramp4 hold4 ramp_in out4 out_ramp4 lw_follower_pair

* level 0.74 V, far end on VZERO
VSIG5 sig5_src 0 0.74
RSIG5 sig5_src sig5 5k
RZERO5 zero_src zero5 5k
RREF5 ref_src ref5 5k
XBS5 sel_in 0 0 vddd vddd s_sig5 sky130_fd_sc_hd__buf_2
XBZ5 far_in 0 0 vddd vddd s_zero5 sky130_fd_sc_hd__buf_2
XBR5 0 0 0 vddd vddd s_ref5 sky130_fd_sc_hd__buf_2
XS5 vdda 0 sig5 zero5 ref5 s_sig5 s_zero5 s_ref5 hold5 lw_sample
XB5 vdda 0 pd ib_sig5 ib_ramp5 ib_cmp5 ib_ref5 lw_bias
XLC5 ib_cmp5 ib_cmp5 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XLF5 ib_ref5 ib_ref5 vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XF5 vdda 0 pd ib_sig5 ib_ramp5 hold5 ramp_in out5 out_ramp5 lw_follower_pair

.save v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(s_sig1) v(s_ref1) v(s_zero5) v(vdda)

* Gear integration, because the trapezoidal rule rings at a 1 ns step and
* reverses the switch current while the hold node settles
.options method=gear reltol=1e-5

.control

* Take at most 20 ps for 2 ns from each select edge. Coarser steps lose
* charge as a gate switches, so each window is listed as breakpoints.
let fine = 20p
let starts = vector(4)
let starts[0] = 999.8n
let starts[1] = 1003.8n
let starts[2] = 1499.8n
let starts[3] = 1599.8n
let points = 100
let corners = vector(8 * points)
let j = 0
let w = 0
while w < 4
  let k = 0
  while k < points
    let corners[2 * j] = starts[w] + k * fine
    let corners[2 * j + 1] = j % 2
    let j = j + 1
    let k = k + 1
  end
  let w = w + 1
end
alter @vstep[pwl] = corners
tran 0.1n 1750n 0 1n

* select edges at the block's ports
let half = v(vdda)[0] / 2
meas tran t_sig when v(s_sig1)=$&half rise=1
meas tran t_open when v(s_sig1)=$&half fall=1
meas tran t_back when v(s_zero5)=$&half rise=2
let t_track = t_sig + 100n
let t_hold = t_open + 50n
let t_far = t_back + 100n

* far end of each copy
let far = vector(5)
let far[0] = 0.70
let far[1] = 0.70
let far[2] = 0.25
let far[3] = 0.25
let far[4] = 0.25
let level = vector(5)
let level[0] = 0.25
let level[1] = 0.37
let level[2] = 0.50
let level[3] = 0.62
let level[4] = 0.74

* settling after both moves, and the step 50 ns into the hold
let worst = 0
let step = vector(5)
let k = 0
foreach copy 1 2 3 4 5
  meas tran tracked find v(hold$copy) at=$&t_track
  meas tran held find v(hold$copy) at=$&t_hold
  meas tran returned find v(hold$copy) at=$&t_far
  let worst = max(worst, abs(tracked - level[k]))
  let worst = max(worst, abs(returned - far[k]))
  let step[k] = 1000 * (held - level[k])
  let k = k + 1
end
let settle_lsb = worst / 0.5m
echo "settle_lsb = $&settle_lsb"

* each step, and its bow off the line through the two ends
let step_250_mv = step[0]
let step_370_mv = step[1]
let step_500_mv = step[2]
let step_620_mv = step[3]
let step_740_mv = step[4]
echo "step_250_mv = $&step_250_mv"
echo "step_370_mv = $&step_370_mv"
echo "step_500_mv = $&step_500_mv"
echo "step_620_mv = $&step_620_mv"
echo "step_740_mv = $&step_740_mv"
let line = step[0] + (step[4] - step[0]) * (level - 0.25) / 0.49
let hold_step_bow_lsb = vecmax(abs(step - line)) / 0.5
echo "hold_step_bow_lsb = $&hold_step_bow_lsb"
.endc
.end
