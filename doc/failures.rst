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
search kept code 0, set CAL_FAIL and left gain errors of 8 to 20 %. At ss_hot, 2 of 8 samples
kept code 127, still within the row. The ramp current's mismatch was several percent, against a
margin of 2.5 % at each end of the trim. The main cause was the 38:2 PMOS output mirror of 1 um²
units in weak inversion, which carries the 0.52 uA ramp current.

Signal path offset above its budget
-----------------------------------

The same samples put the zero conversion between counts 4 and 48 (σ of 12 to 14 counts, about
6 to 7 mV), against a budget of σ ≤ 2.2 mV and a window of [1, 43]. Count 48 would leave the top
of the span past count 1021.
