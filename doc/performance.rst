Performance
===========

Every figure here comes from the schematic netlists on transistors (no block is drawn yet), from
the runs named beside it. The model is not built yet, so no figure here comes from it.

Conversion time in simulation
-----------------------------

One whole-channel conversion (wake from sleep, sample, 4.2 us of ramp and count, controller in
d_cosim under Icarus) takes 40 s of ngspice analysis time at tt, as printed by
``rusage`` in the function bench's own conversion run (``signoff run signoff/lulwilk.toml``,
bench function, corner tt, schematic). The clock and the Gray counter run inside the
co-simulated wrapper, so ngspice takes a time point only where an analog node or a controller
output moves. A run of the wrapper alone in benches/dev/cosim_smoke.sp took 800 time points for
6 us, against 26,938 when the clock was put on an output.

The characterisation that each command bench runs first (eight ramp transients and one slow
follower sweep of the channel) takes about 3.5 minutes of wall time with the other benches running beside it, against 90 s in the plan, because each ramp transient takes about 25 s with the separate trim and mirror units of lw_ramp at tt. A whole
``signoff run signoff/lulwilk.toml`` took 26.5 minutes on 8 cores (200 minutes of CPU).

Search and conversion at each corner
------------------------------------

From ``signoff run signoff/lulwilk.toml`` (schematic, nominal devices):

| Corner | Trim code | ZERO | Result for 0.49 V | Error (LSB) | Comparator delay (ns, worst) | Follower source margin (mV) |
|---|---|---|---|---|---|---|
| tt | 58 | 20 | 981 | 1 | 14.8 | 277 |
| ss_cold | 115 | 21 | 982 | 2 | 16.9 | 63 |
| ss_hot | 121 | 19 | 983 | 3 | 17.0 | 282 |
| ff_cold | 5 | 20 | 981 | 1 | 12.0 | 293 |
| ff_hot | 10 | 20 | 982 | 2 | 12.4 | 514 |

The codes are those of the function bench's search. The comparator delay is the worst of the
eight characterisation ramps, from the followers' crossing to the returned CMP edge, so it also
holds the comparator's own offset divided by the ramp rate.

Block currents
--------------

VDDA current of each block, averaged over one mid-scale conversion from wake to done (bench
power, tt, schematic):

| Block | VDDA current (uA) |
|---|---|
| lw_bias | 8.36 |
| lw_slope | 29.42 |
| lw_sample | 0.00 |
| lw_follower, signal | 8.13 |
| lw_ramp | 9.51 |
| lw_follower, replica | 8.13 |
| lw_comp | 61.54 |
| whole channel | 0.225 mW at 1.8 V |

Mismatch
--------

The trim bench's mismatch samples (8 fixed seeds at tt, ss_hot and ff_cold, from
``signoff run signoff/lulwilk.toml``) kept gain errors of at most 0.56 %. The ramp slope's own
mismatch is σ = 1.09 % at code 64 (30 samples at tt, benches/dev/slope_mismatch.sp), against a
budget of 0.8 %, and the offset of the signal path against the ramp path is about 3.3 mV σ
(30 seeds at tt, follower and comparator design benches with ideal bias currents), against 2.2 mV.
Both budgets are open in signoff/pending; doc/failures.rst has the attempts.
