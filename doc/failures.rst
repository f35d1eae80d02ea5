Design failures
===============

Each entry gives what failed, the cause and the fix, in the order met. Figures come from the
schematic on transistors.

Trim array gate line above its share
------------------------------------

The array's gate line came out near 9.3 pF (AC at tt) against about 6 pF in the plan. The
reference diode must hold 212 units at the units' length to take IREF at 47 nA a unit, and a
shorter diode would let the ratio drift with temperature. The wake boost holds the line near its
final level until the copy current arrives, so the row wake_up is still met at every corner
(worst 0.57 us at ss_cold). No change was made.

Bias outputs below their window at ss_cold
------------------------------------------

The beta multiplier's outputs fall to 3.6 uA for IB_SIG at ss_cold (5.05 uA at tt, 7.07 uA at
ff_hot), below the 5 to 20 uA window, because the current of a beta multiplier follows
1/(μCox R²). The clients were checked over that range instead: the followers' current sources
keep at least 62 mV of saturation margin at ss_cold (trim bench characterisation), and the
comparator meets its delay at every corner.

Long NMOS failing at the slow corners
-------------------------------------

An nfet_01v8 of L = 20 um stopped the transient with "timestep too small" at ss_cold and ss_hot.
Every NMOS is kept at L ≤ 16 um.

False current spikes at breakpoints
-----------------------------------

The trapezoidal rule gave false 2 % spikes in source currents at PWL breakpoints, which the 1 %
settling measure of the wake and start-up benches read as late settling. Those decks use Gear
integration.

Trim search at the end of the range with mismatch
-------------------------------------------------

At ff_cold, 3 of 8 fixed-seed mismatch samples of the trim bench needed a code below 0, so the
search kept code 0, set CAL_FAIL and left gain errors of 8 to 20 %. The ramp current's mismatch
at code 64 was 16.1 % (σ over 30 samples at tt, benches/dev/slope_mismatch.sp), against a
margin of 2.5 % at each end of the trim. The cause was that devices written as m copies share
one mismatch draw in the kit's model, so the 212-unit reference diode, the 148-unit base, the
38-unit sum diode and the 2-unit output of 1 µm² PMOS in weak inversion each moved as one
device. The fix made every unit of lw_ramp a separate instance and moved the 19:1 output mirror
to separate 1 × 20 µm units in strong inversion, with a wider cascode. That left 0.61 % in the
ramp mirrors, 0.71 % in lw_slope's PMOS copy of the pass device, 0.34 % from the OTA's offset and
0.18 % from the resistor, 1.09 % in all, against a budget of 0.8 %. All 8 samples at ff_cold then
kept a code in range, with gain errors of at most 0.67 %.

Wake-up after the larger ramp mirror
------------------------------------

The larger sum line of the new output mirror slewed 1.4 V on its own 10 µA, which took the
wake-up at ss_cold to 1.08 µs. A pull-down on the sum line, gated by the wake boost's kick and
by PD, brought it back to 0.55 µs. Larger copies of lw_slope's pass device were tried to cut its
0.71 %: at 16 × 8 µm the phase margin fell to 45° at ff_hot and the wake-up rose to 1.29 µs, and
at 12 × 6 µm with 0.6 pF of Miller capacitance the wake-up at ss_cold reached 1.39 µs. The 8 × 4 µm
copy with 0.4 pF was kept, which leaves the wake-up at 0.96 µs at ss_cold, inside the row but
past the 0.8 µs stretch.

Signal path offset above its budget
-----------------------------------

The trim bench's mismatch samples put the zero conversion between counts 4 and 48 (σ of 12 to 14
counts, about 6 to 7 mV), against a budget of σ ≤ 2.2 mV and a window of [1, 43]. Count 48 would
leave the top of the span past count 1021. The followers' current-source mirrors dominated,
because they run near threshold to keep 0.11 V of headroom at ss_cold. Four times the mirror
area brought the path to about 3.3 mV (30 seeds at tt with ideal bias currents, follower and
comparator design benches). A mirror large enough for 2.2 mV would put about 20 pF on the bias
line and miss the wake-up, so the budget stays open.
