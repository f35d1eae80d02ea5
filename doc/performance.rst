Performance
===========

Every figure here comes from the schematic netlists on transistors (no block is drawn yet), from
the runs named beside it. The model is not built yet, so no figure here comes from it.

Conversion time in simulation
-----------------------------

One whole-channel conversion (wake from sleep, sample, 4.2 us of ramp and count, controller in
d_cosim under Icarus) takes CONVERSION_CPU of ngspice analysis time at tt, as printed by
``rusage`` in the function bench's own conversion run (``signoff run signoff/lulwilk.toml``,
bench function, corner tt, schematic). The clock and the Gray counter run inside the
co-simulated wrapper, so ngspice takes a time point only where an analog node or a controller
output moves. A run of the wrapper alone in benches/dev/cosim_smoke.sp took 800 time points for
6 us, against 26,938 when the clock was put on an output.

The characterisation that each command bench runs first (eight ramp transients and one slow
follower sweep of the channel) takes about CHARACTERISATION_CPU at tt. A whole
``signoff run signoff/lulwilk.toml`` took RUN_WALL on 8 cores (RUN_CPU of CPU).

Search and conversion at each corner
------------------------------------

From ``signoff run signoff/lulwilk.toml`` (schematic, nominal devices):

CORNER_TABLE

Block currents
--------------

VDDA current of each block, averaged over one mid-scale conversion from wake to done (bench
power, tt, schematic):

POWER_TABLE

Mismatch
--------

MISMATCH_TEXT
