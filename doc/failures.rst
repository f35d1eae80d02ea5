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
leave the top of the span past count 1021. The followers' current-source mirrors were made four
times larger, which gave about 3.3 mV in the follower and comparator design benches with ideal
bias currents, but those figures rested on m copies without mult. With every group written with
m and mult and lw_bias in circuit, benches/dev/offset_mismatch.sp gave σ = 3.43 mV over 30
samples at tt (followers 3.25 mV, comparator 1.1 mV). With ideal bias sinks in place of lw_bias
the followers' share fell to about 1.8 mV, so lw_bias's two follower sinks (5 units of
0.42 × 2 µm each) carried most of it. Those sinks are now 0.84 × 4 µm units, four times the area
at the same W/L, and the offset is σ = 2.50 mV (followers 2.25 mV, comparator 1.11 mV), inside
the 3 mV budget.

Wake-up after the narrower trim unit
------------------------------------

With the 0.42 × 10 µm trim unit the row wake_up read 1.19 µs at ss_cold, against 0.96 µs with
the 1 × 4 µm unit. A probe of the chain at ss_cold showed that lw_slope gave no I_VR until
0.4 µs after PD fell and reached its final value only after 0.8 µs, because the OTA's tail
(about 1.8 µA there) slewed the pass gate 1.2 to 1.45 V down from VDDA, where its clamp left it.
The old unit hid this, since its lower gate voltage let the NMOS boost hold the gate line near
its final level. A PMOS boost into the gate line was tried and gave 1.25 µs. More tail current
was tried next: twice the current gave 0.90 µs with 49° of phase margin at ff_hot, four times
gave 0.72 µs with 18°. The fix puts a PMOS switch (XMSW) in the shared source of the pass device
and its copy, so the pass gate rests at VSS in power-down and no slew is needed, with the Miller
capacitor at 0.8 pF. The wake-up is now 0.61 µs at ss_cold on the schematic ramp and 0.68 µs
on the extracted one, with 85° to 99° of phase margin. The wake-up does not fall monotonically
with the Miller capacitor (1.15 pF was slower at ss_cold), so it must be rerun when lw_ramp or
lw_slope changes.

Slope reference tail without headroom
-------------------------------------

lw_slope's tail device had 2.7 mV of V_DS above vdsat at ss_cold, because the 10 × 1 µm input
pair took most of the 0.7 V input level. A 40 × 1 µm pair gave 61 mV but left 54° of phase
margin at ff_hot, and a 16 × 2 µm tail alone gave 32 mV. A 20 × 0.5 µm pair with a 32 × 2 µm
tail gives 59 mV at ss_cold and up to 112 mV at ff_hot (dev_slope_headroom).

Boost stop held on in the drawn array
-------------------------------------

The first drawn lw_ramp read a wake-up of 1.67 µs at ss_cold on its extracted netlist. Its 32
boost-stop units were spread through the common-centroid array, and their kick line picked up
about 0.6 pF, mostly to dbase and VSS, which held the boost on. The stop and cascode-bias units
were moved into two rows of their own above the array. The kick line fell to 0.11 pF and the
wake-up to 0.61 µs.

Extracted slope below the schematic
-----------------------------------

The extracted ramp's slope was 5.2 % below the schematic's at tt (0.1234 against 0.1302 V/µs at
code 64), because Magic's extraction adds about 44 fF between the plates of each MIM capacitor,
and RAMP carries about 225 fF of wiring against the 20 fF estimate. That would have left ss_hot
beyond code 127. The plates were shrunk from 22.2 to 21.56 µm, which also moves the untrimmed
slope so that the codes that ss_hot and ff_cold need sit about equally far from the ends
(doc/performance.rst).

Slow transients on the extracted ramp
-------------------------------------

Magic writes each of lw_ramp's 752 drawn units as a device of its own, which keeps the mismatch
honest but took a characterisation ramp from about 6 s to 47 s at ss_hot, and would have put CI
far past its time. layout/merge_units.tcl merges the units that share all four nets, model and
size into one instance with m = mult = N, the form whose mismatch equals that of N separate
units, and keeps every extracted capacitor. The merged netlist has 42 MOS instances, a ramp
runs in 6.5 s, and its ramp and comparator edge at ss_hot matched the unmerged run to every
printed digit.

Slope mismatch above its budget
-------------------------------

With every group written with m and mult, the ramp current at code 64 spread 1.28 % (σ/mean,
30 samples at tt, benches/dev/slope_mismatch.sp, schematic) against a budget of 0.8 %. lw_slope
gave 0.71 % from the ratio of its pass device to its copy, 0.34 % from the OTA's offset
(2.36 mV) and 0.18 % from the resistor, and lw_ramp's mirrors 0.72 %. Three changes to lw_slope
were tried, each held to the phase margin, the wake-up stretch and the tail's headroom at every
corner:

#. A 16 × 8 µm pass and copy pair at the same W/L, with the nulling resistor at 60 kΩ, halved
   the ratio spread to 0.35 % with 71° of phase margin and a wake-up of 0.79 µs at ss_hot
   (1.08 % in all). With the gate parked at VSS this pair no longer costs the wake-up that it
   did when the gate was parked at VDDA.
#. Adding a 40 × 0.5 µm input pair and 4 × 4 µm mirror devices cut the offset to 1.44 mV
   (0.99 % in all), but left 62° of phase margin and a wake-up of 0.91 µs at ss_cold, past the
   stretch.
#. The 16 × 8 µm pair with 2 × 4 µm mirror devices and a 50 kΩ nulling resistor gave 0.35 %
   for the ratio and 1.92 mV of offset, 1.03 % in all, with 63.5° of phase margin at ff_hot and
   a wake-up of 0.78 µs at ss_hot on the extracted ramp. This one was kept.

On the extracted ramp the same bench gives 0.89 % (lw_ramp's mirrors 0.55 %, the copy 0.35 %,
the offset 1.92 mV or 0.27 %, the resistor 0.18 %). The budget stays open. The next step is a
larger output mirror in lw_ramp, whose sum line then loads the wake-up.

Gain error of one ss_hot sample
-------------------------------

In the first whole run with the enlarged slope copy, one of the 8 mismatch samples at ss_hot kept
a code with 0.78 % of gain error, against 0.75 % in the row gain_error_mismatch_ends. The
prediction put the zero 3 counts high and the reference 2 counts low. Its comparator delay points
came from the eight characterisation ramps, each at a different code, and this sample's
comparator offset gave delays from 43 ns at the zero (slope 0.7 of nominal) to 31 ns at the
reference (slope 1.0), while at the kept code both are nearly equal. The delay points are now
taken from four conversions of the same deck at code 127 (0.25, 0.42, 0.58 and 0.74 V held),
and the sample reads 0.33 %. A first try that put four channels side by side in one deck made
the prediction worse, because each channel instance draws its own mismatch.

Model counts three early
------------------------

The first model run at tt kept the same code as the transistors (56) and the same gain, but every
count came 3 early (43 against 46 for the zero level at PEDESTAL = 0). Two causes added up. The
delay points ran from the crossing of the running followers, while the model finds the meeting
from the followers' static curves, and the two differ by about 0.7 mV at the slope in use. The
delay also holds a part that scales with 1/slope (the comparator's overdrive, 0.83 mV), which a
delay taken at code 127 alone misses at slower codes. Each delay point now runs from the static
meeting, and the characterisation takes the offset from the code-0 ramp against code 127 at the
zero level, which the model adds as offset/slope at the code in use. The model then reproduces
the counts of all eight characterisation ramps exactly (model_check_lsb = 0 at tt).

Wake time from a ringing current
--------------------------------

The first wake time taken from the ramp current in VRST never settled within 1 %. The
characterisation decks integrate with the trapezoidal rule, which makes a source's current
alternate by about ±0.2 µA from one time step to the next around the 0.52 µA of the ramp. Each
sample is now averaged with the next before the settling is found (0.74 µs at tt).

Replica-body fault not caught at ff_hot
---------------------------------------

With the replica follower's body on VDDA, the model's sweep at ff_hot ended at code 943 at
0.80 V, so the INL bench stopped on the missing codes instead of printing a figure, and a fault
that crashes its bench is not caught. The replica's body effect lifts the followed ramp by more
than 0.1 V, the zero level already reads 0, and the whole transfer curve moves up the input. The
bench now carries a sweep that stops short of code 979 on, 50 mV at a time up to 1.2 V, with the
calibrated registers written. The fault then reads 7.9 LSB of INL at ff_hot, and the nominal
sweep is unchanged (0.402 LSB at tt).

Comparator edges stepped over at 5 ns
-------------------------------------

Every edge-timed transient ran at its 5 ns print step, so ngspice stepped over the comparator's
edge and each edge time was interpolated on a fixed grid. The delay curve at ss_cold read 15.09,
15.37, 14.99 and 17.69 ns over the span, a bow that set the INL row at 0.739 LSB. Every stretch
where an edge can fall now steps at 0.5 ns through breakpoints of a source that feeds nothing,
placed around the meeting that the static curves or the model predict, and an edge outside its
window fails the run. The delay is taken at eight levels from ramps released 60 mV below the
meeting. At tt the delay over the span is now flat within 0.2 ns (17.88 to 18.06 ns), and the
ss_cold INL with the drawn follower pair is 0.107 LSB.

Hold step against level
-----------------------

With the delay curve flat, the INL at tt was 0.704 LSB at code 562. The held level less the input
runs from −0.26 mV at 0.25 V to +0.84 mV at 0.67 V, with a bow of about 0.37 mV (0.74 LSB) against
the line through its ends, which the INL shows whole. The zero level and the reference were
driven through 1 kΩ and the signal through 5 kΩ, so the calibration did not see the signal's
step either. All three inputs now come through 5 kΩ, and the drawn lw_sample is held to a bow of
0.5 LSB.

Follower pair vias on narrow strips
-----------------------------------

The first drawing of lw_follower_pair gave about 200 via.5a errors in Magic's rules. The
follower fingers' source and drain strips are narrower than a via, so metal1 did not enclose
the vias. Each strip via now gets a small metal1 patch.

Follower pair outputs loaded unequally
--------------------------------------

In the first drawing OUT_SIG carried 96.1 fF and OUT_RAMP 90.2 fF, because the signal follower
had two wells and four taps against one and two and the tracks were ordered unevenly. The
followers are now drawn as A | B | B | A in four equal wells, and the tracks are ordered alike,
which gives 96.7 fF against 95.0 fF.

Replica-body fault crashing the characterisation
------------------------------------------------

Planted in the drawn follower pair, the replica-body fault lifted the followed ramp above the
followed zero level, so the delay run at the zero level had no meeting to step around and the
characterisation stopped. A run with no meeting is now left out and said so, and the offset is
taken as 0 without both zero-level runs. The fault then reads 9.2 LSB of INL at ss_cold.

Sample settling read from a ringing switch current
--------------------------------------------------

The first run of benches/sample_settle.sp read 0.41 LSB of settling error on the schematic at
ss_cold. The trapezoidal rule at a 1 ns maximum step reversed the switch current while the hold
node settled. The deck now integrates with Gear and steps at 20 ps for 2 ns from each select
edge, through breakpoints that its control section writes, and reads 0.005 LSB. A PULSE source
with a count of pulses gave breakpoints for its first pulse only, so the windows are a PWL.

Sample switches split for symmetry
----------------------------------

Each switch of lw_sample is drawn as two 1 µm halves on either side of its dummy, so that the gate
is symmetric about its VHOLD contact. The narrower devices settle more slowly at ss_cold (0.005 LSB
on the schematic before, 0.09 LSB on the extracted block after, against 0.25 LSB).

Ramp feedthrough onto the held level
------------------------------------

With lw_follower_pair and lw_sample both drawn, the whole channel at tt read 0.49 V above zero as
986 against the model's 982 (error 6 LSB). The held level climbed 0.49 mV per microsecond while the
ramp ran, about 0.35 % of the ramp. The extracted pair held 3.54 fF between IN_RAMP and IN_SIG,
where the two inputs' gate tracks ran side by side across the block, and the hold node floats on
its 1 pF during the count. The schematic could not show it. The pair's inputs are now routed
apart, with VSS shields between the signal's and the replica's tracks and walls between their
well groups, and the pair's bench drives IN_RAMP along the ramp while IN_SIG floats on 1 pF. The
feedthrough fell from 4.07 LSB (3.54 fF) to 0.035 LSB at tt, held by a row of the pair's own. A
first reroute put the IN_SIG track on metal2 over a wide metal1 shield, facing the current-source
array, which raised the coupling to 0.17 fF, so it stays on metal1.

Comparator load resistors not drawable at their width
-----------------------------------------------------

The kit's generator draws high-po poly only at its fixed widths (0.35, 0.69, 1.41, 2.85 and
5.73 µm), and Magic extracts them as those fixed-width models, so the comparator's 1 µm and
0.5 µm loads could be neither drawn nor matched by LVS. Each first-stage load is now six series
segments of 0.69 µm high-po at 15.45 µm (48 kΩ in all) and each second-stage load six segments of
0.35 µm at 14.15 µm (98 kΩ), fitted to the former values at tt.

Comparator slowed by coupled complementary nets
-----------------------------------------------

The first drawing of lw_comp, with 1.41 µm resistor segments, gave 29 to 37 ns of delay on the
extracted block against 12 to 15 ns on the schematic, and 1.46 ns of delay change at ss_hot.
Complementary nets sat on neighbouring buses and tracks, so their coupling (15.8 fF between O1P
and O1N, 11.8 fF between DEC and DECB) acted as Miller load, and buses ran past a 37 µm resistor
row. A quiet net or a gap now separates any two switching buses and tracks, the segments are
half as tall, and the resistor row sits between the quad and the stage row. The extracted delay
was then 17 to 26 ns and its change over the common-mode span at most 0.93 ns, still above the
20 ns budget at tt and at the slow corners.

Comparator delay over its budget
--------------------------------

Every net that crossed rows ran through the bus field on the left: the third stage's nets between
the stage row and the PMOS row ran tens of micrometres each (12 to 16 fF), O1 climbed the resistor
row and ran along the bus field (40 to 46 fF), and segments joined at their feet ran risers over
the resistor bodies. The bus field now carries only the ports and bias nets, every other net gets
a short track between its own risers, rows are joined by metal3 and metal4 links, the load chains
end on top and meet under the stages, and their feet are strapped in metal1 under the row. With the
third stage's input pair and the decision inverter's pull-up made smaller, the extracted delay is
10.7 to 17.1 ns over the corners (ss_cold worst) and its change at most 0.75 ns, held by a row of
the block's own. The INL at ss_cold rose from 0.623 to 0.757 LSB, because the old wiring's steeper
fall of delay with common mode had partly cancelled the followers' rise at the top of the span.
