lw_sample settling and hold step

* supplies and selects
VDD VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VPD PD 0 0
VAZ AZ 0 PWL(0 0 10n 0 10.1n {vdd} 300n {vdd} 300.1n 0)
VAS AS 0 PWL(0 0 310n 0 310.1n {vdd} 500n {vdd} 500.1n 0)
XBZ AZ 0 0 VDDD VDDD S_ZERO sky130_fd_sc_hd__buf_2
XBS AS 0 0 VDDD VDDD S_SIG sky130_fd_sc_hd__buf_2
XBR 0 0 0 VDDD VDDD S_REF sky130_fd_sc_hd__buf_2

* zero and reference, 5 kOhm sources
VZ SRCZ 0 0.25
RZ SRCZ VZERO 5k
VR SRCR 0 0.70
RR SRCR VREF 5k

* three channels at 0.25, 0.50 and 0.74 V, each read by a follower
* stand-in for lw_bias, replaced in the channel benches
IB1 IB1 0 5u
IB2 IB2 0 5u
IB3 IB3 0 5u
VS1 SRC1 0 0.25
RS1 SRC1 VSIG1 5k
XS1 VDDA 0 VSIG1 VZERO VREF S_SIG S_ZERO S_REF HOLD1 lw_sample
XF1 VDDA 0 PD IB1 HOLD1 F1 lw_follower
VS2 SRC2 0 0.50
RS2 SRC2 VSIG2 5k
XS2 VDDA 0 VSIG2 VZERO VREF S_SIG S_ZERO S_REF HOLD2 lw_sample
XF2 VDDA 0 PD IB2 HOLD2 F2 lw_follower
VS3 SRC3 0 0.74
RS3 SRC3 VSIG3 5k
XS3 VDDA 0 VSIG3 VZERO VREF S_SIG S_ZERO S_REF HOLD3 lw_sample
XF3 VDDA 0 PD IB3 HOLD3 F3 lw_follower

.control
save v(HOLD1) v(HOLD2) v(HOLD3)

* Keep the step at 20 ps or less: coarser steps lose charge at the gate edges
* and move the hold step by a few tenths of a mV.
tran 0.01n 600n 0 0.02n

* settle 100 ns after the select edge, from 0.25 V to each level
meas tran track1 find v(HOLD1) at=410.1n
meas tran track2 find v(HOLD2) at=410.1n
meas tran track3 find v(HOLD3) at=410.1n
let settle_uv = 1e6*max(abs(track1 - 0.25), max(abs(track2 - 0.50), abs(track3 - 0.74)))

* hold step 50 ns after the gate opens
meas tran held1 find v(HOLD1) at=550n
meas tran held2 find v(HOLD2) at=550n
meas tran held3 find v(HOLD3) at=550n
let step_250_mv = 1000*(held1 - 0.25)
let step_500_mv = 1000*(held2 - 0.50)
let step_740_mv = 1000*(held3 - 0.74)
let step_bow_mv = abs(step_500_mv - (0.24*step_250_mv + 0.25*step_740_mv)/0.49)
echo "settle_uv = $&settle_uv"
echo "step_250_mv = $&step_250_mv"
echo "step_500_mv = $&step_500_mv"
echo "step_740_mv = $&step_740_mv"
echo "step_bow_mv = $&step_bow_mv"

* droop over one conversion
tran 0.1n 4.7u 0 1n
meas tran start1 find v(HOLD1) at=550n
meas tran start3 find v(HOLD3) at=550n
meas tran late1 find v(HOLD1) at=4.65u
meas tran late3 find v(HOLD3) at=4.65u
let droop_mv = 1000*max(abs(late1 - start1), abs(late3 - start3))

echo "droop_mv = $&droop_mv"
.endc
.end
