lw_follower_pair systematic offset, headroom and feedthrough

* schematic blocks around the drawn pair
.include ../cells/lw_bias.spice
.include ../cells/lw_comp.spice

* supply
vdda vdda 0 {vdd}

* PD falls at 0.5 us with a 100 ps edge through the buffer's output resistance
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rpd pd_src pd 1k

* One level for both inputs: mid-span, then the bottom and the top of the span. IN_SIG
* sees the sample mux's 5 kOhm, IN_RAMP the ramp's 1 kOhm.
vin in_src 0 pwl(0 0.495 4u 0.495 4.1u 0.25 6u 0.25 6.1u 0.74)
rin_sig in_src in_sig 5k
rin_ramp in_src in_ramp 1k

* bias, with a diode on IB_REF in place of lw_slope
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xload_ref ib_ref ib_ref vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* pair under test, loaded by the comparator as in lw_channel
xpair vdda 0 pd ib_sig ib_ramp in_sig in_ramp out_sig out_ramp lw_follower_pair
xcomp vdda 0 pd ib_cmp out_ramp out_sig cmp lw_comp
xcmp_load cmp 0 0 vdda vdda cmp_out sky130_fd_sc_hd__buf_2

* feedthrough pair, with its own bias and comparator
* C_H is a plain capacitor in place of lw_sample's MIM plate, so that coupling_ff divides
* by a hold capacitance that does not move with corner.
vhold hold_src 0 0.5
rhold hold_src hold_in 5k
chold hold 0 1p

* sample switch opens at 5 us with a 100 ps edge through the buffer's output resistance
vsel sel_src 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
rsel sel_src sel 1k
xsel hold_in sel hold 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* ramp from 0.23 V at 0.125 V/us for 4 us, through the ramp's 1 kOhm
vramp ramp_src 0 pwl(0 0.23 5.5u 0.23 9.5u 0.73)
rramp ramp_src ramp 1k

xbias_hold vdda 0 pd ib_sig_hold ib_ramp_hold ib_cmp_hold ib_ref_hold lw_bias
xload_ref_hold ib_ref_hold ib_ref_hold vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpair_hold vdda 0 pd ib_sig_hold ib_ramp_hold hold ramp out_sig_hold out_ramp_hold lw_follower_pair
xcomp_hold vdda 0 pd ib_cmp_hold out_ramp_hold out_sig_hold cmp_hold lw_comp
xcmp_load_hold cmp_hold 0 0 vdda vdda cmp_hold_out sky130_fd_sc_hd__buf_2

.save v(vdda) v(in_src) v(out_sig) v(out_ramp) v(hold) v(ramp)

.control
tran 1n 10u 0 10n

* offset at mid-span, settled, averaged over the 0.5 us before the input moves
meas tran sig_mid avg v(out_sig) from=3.4u to=3.9u
meas tran ramp_mid avg v(out_ramp) from=3.4u to=3.9u
let signed = (sig_mid - ramp_mid) * 1e3
let offset = abs(signed)
echo "offset_mv = $&offset"
echo "offset_signed_mv = $&signed"

* output levels at 0.25 and 0.74 V
meas tran sig_low find v(out_sig) at=5.9u
meas tran ramp_low find v(out_ramp) at=5.9u
meas tran sig_high find v(out_sig) at=7.9u
meas tran ramp_high find v(out_ramp) at=7.9u
meas tran supply find v(vdda) at=7.9u
echo "out_sig_025_v = $&sig_low"
echo "out_ramp_025_v = $&ramp_low"
echo "out_sig_074_v = $&sig_high"
echo "out_ramp_074_v = $&ramp_high"

* each current source's |Vds| at the top of the span
let headroom_sig = (supply - sig_high) * 1e3
let headroom_ramp = (supply - ramp_high) * 1e3
echo "headroom_sig_074_mv = $&headroom_sig"
echo "headroom_ramp_074_mv = $&headroom_ramp"

* drift of the held level while the ramp runs, 5.5 to 9.5 us
meas tran hold_start find v(hold) at=5.5u
meas tran hold_end find v(hold) at=9.5u
meas tran ramp_start find v(ramp) at=5.5u
meas tran ramp_end find v(ramp) at=9.5u
let drift = abs(hold_end - hold_start)
let feedthrough = drift / 0.5m
let coupling = drift * @chold[capacitance] / (ramp_end - ramp_start) * 1e15
echo "feedthrough_lsb = $&feedthrough"
echo "coupling_ff = $&coupling"
.endc
.end
