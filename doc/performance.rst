Performance
===========

The figures here come from transistor-level runs: lw_ramp, lw_follower_pair, lw_comp and
lw_sample from their extracted layouts (lw_ramp with its parallel units merged, see below), and
lw_bias and lw_slope from their schematics, unless a figure says otherwise. The run that made
each figure is named beside it. Figures from the real-number model say so.

Simulation time
---------------

One whole-channel conversion (wake from sleep, sample, 4.2 µs of ramp and count, controller in
d_cosim under Icarus) took 18.3 s of ngspice analysis time at tt and 26.9 s at ss_cold, as
printed by ``rusage`` in the function bench's own conversion run of the clean-clone run below,
beside the other benches. The clock and the Gray counter run inside the co-simulated wrapper, so
ngspice takes a time point only where an analog node or a controller output moves, and every
0.5 ns over the 136 ns window where the model's count puts the comparator's edge.

The characterisation that each command bench runs first has eight ramp transients (codes 0 and
each bit alone), one slow follower sweep, and nine delay runs: code 127 at eight levels from
0.25 to 0.74 V and code 0 at the zero level, each released 60 mV below its meeting and stepped at
0.5 ns around the edge that the static curves predict. It took 156 s of wall time at tt beside
the helpers' runs (``signoff sim signoff/lulwilk.toml function --corner tt``) and 190 s in the
clean-clone run below, against a budget of 90 s (signoff/pending). The ramp transients take
about 6 s each and the delay runs 8 to 15 s each; the extracted blocks carry about twice the
nodes of their schematics. The model's parameters are then written from it and the
controller's calibration runs on the model under Verilator, in about 2 s. The INL bench then
converts a sweep of 1,111 levels one LSB apart and places each of the 979 transitions by
bisection to 0.01 LSB in seven rounds of 979 conversions.

Magic writes each of lw_ramp's 752 drawn units as a device of its own. That keeps the mismatch
of every unit, but a characterisation ramp on that netlist took 47 s at ss_hot. ``make
extraction`` extracts the drawn block through ``signoff extract`` and then merges the units that
share all four nets, model and size into one instance with m = mult = N
(layout/merge_units.tcl). The kit's models draw one mismatch value with the σ of N units for such
an instance, which is what N separate parallel units give. The merged netlist has 42 MOS
instances and keeps every extracted capacitor, and the same ramp runs in 6.5 s with the same ramp
voltage and comparator edge to every printed digit. The other three drawn blocks are small and
are simulated as signoff extracts them, every finger and unit a device of its own.

Edge timing
-----------

Every stretch where a comparator edge can fall steps at 0.5 ns, through the breakpoints of a
source that feeds nothing, and an edge outside its window fails the run. The trim, convert and
function benches give the same figures at 0.2 ns as at 0.5 ns at ss_cold (doc/records/edge_step.rst,
``make record-edge-step``). The same change took the characterisation's delay over the span at
tt from a bowed 14.99 to 17.69 ns (four points, 5 ns steps) to a flat 17.88 to 18.06 ns (eight
points), and with the drawn blocks to 21.4 to 21.5 ns.

Search and conversion at each corner
------------------------------------

From the function bench of ``signoff run signoff/lulwilk.toml`` in ``.ci/run`` on a clean clone
of commit e5b4f52 (drawn blocks extracted, nominal devices). The code, pedestal and ZERO are
those of the controller's calibration on the model at that corner, which the bench writes through
the register port before the transistors convert 0.49 V above zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Pedestal
     - ZERO
     - Result for 0.49 V
     - Error (LSB)
     - Comparator offset (mV)
     - Channel delay (ns)
     - Follower source headroom (mV)
   * - tt
     - 56
     - 39
     - 8
     - 982
     - 2
     - 0.17
     - 21.51
     - 348
   * - ss_cold
     - 107
     - 39
     - 8
     - 983
     - 3
     - 0.16
     - 25.99
     - 113
   * - ss_hot
     - 118
     - 37
     - 8
     - 980
     - 0
     - 0.16
     - 23.73
     - 356
   * - ff_cold
     - 5
     - 40
     - 8
     - 981
     - 1
     - 0.16
     - 18.34
     - 363
   * - ff_hot
     - 12
     - 39
     - 8
     - 982
     - 2
     - 0.16
     - 17.99
     - 611

The comparator offset is the part of the channel's delay that scales with 1/slope, taken from
the code-0 delay run against code 127 at the zero level. The channel delay is the longest of the
eight delay points less that part, from the meeting of the followers' static curves to the
returned CMP edge. The headroom is VDDA less the higher follower output over the sweep from 0.22
to 0.81 V; the current sources need about 64 mV at ss_cold.

Block currents
--------------

VDDA current of each block, averaged from the trigger to done over one conversion that starts
asleep (bench power, tt, same run):

.. list-table::
   :header-rows: 1

   * - Block
     - VDDA current (µA)
   * - lw_bias
     - 8.37
   * - lw_slope
     - 30.31
   * - lw_sample
     - 0.01
   * - lw_follower_pair
     - 16.36
   * - lw_ramp
     - 12.53
   * - lw_comp
     - 61.24
   * - whole channel
     - 0.232 mW at 1.8 V

CI time
-------

``.ci/run`` on a clean clone of commit 1ab6833, with an empty HOME and the specification's lock
beside it, took 34 min 10 s of wall time on 8 cores and 205 CPU-minutes (198 user, 7 system), with
nothing else running. The run on commit 9f6c4f3 took 25 min 42 s and 134 CPU-minutes, with the
calibration record running beside it on one more core for its first five minutes, so the time
of one run moves by about a third from run to run on this machine. The run on
commit e5b4f52 gave the same table in 34 min 6 s and 191 CPU-minutes, while ``make
record-edge-step`` ran beside it. Nearly all of it is the command benches, each of which
characterises the channel first, and the flow. Summed over their runs in the e5b4f52 run, from
each run folder's first to last file:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (s)
   * - trim (5 corners, 8 samples at tt, ss_hot and ff_cold)
     - 29
     - 6236
   * - function (5 corners, 8 samples at ss_cold)
     - 13
     - 2646
   * - convert (5 corners)
     - 5
     - 1086
   * - inl (5 corners, model)
     - 5
     - 1009
   * - flow (stock OpenROAD flow, both corners)
     - 1
     - 1172
   * - logic (Icarus and Verilator)
     - 1
     - 42
   * - sample (ss_cold and ff_hot)
     - 2
     - 70
   * - wake, startup, stability, noise, standby and power
     - 22
     - 76

The planted faults of signoff/lulwilk.toml took another 344 s of wall time (the replica-body
fault rebuilds the follower pair and reruns the INL bench at five corners). The four drawn
blocks' own configurations took about four minutes together, most of it lw_comp's delay deck at
five corners (67 s) and lw_ramp's extraction and wake-up. The run was not repeated on 2 cores.
From the CPU time of the slowest run it would take about 105 minutes there, inside CI's 120
minutes but with little to spare.

Mismatch
--------

Every group of equal units is one instance with m = mult = N, so each group draws the σ of its N
units. The figures below come from 30 fixed-seed samples at tt with lw_bias in circuit, run
before the signal path was drawn, on the schematic followers, comparator and mux.

.. list-table::
   :header-rows: 1

   * - Figure
     - σ
     - Budget
     - Run
   * - Current of one trim unit, 0.42 × 10 µm at 47 nA
     - 3.8 %
     - 4.4 %
     - benches/dev/unit_sigma.sp, 240 units (1 × 4 µm gave 4.6 %), schematic
   * - Offset of the signal path against the ramp path
     - 2.50 mV
     - 3 mV
     - benches/dev/offset_mismatch.sp, schematic
   * - of which the followers and their bias sinks
     - 2.25 mV
     -
     -
   * - of which the comparator
     - 1.11 mV
     -
     -
   * - Ramp current at code 64 (σ/mean)
     - 0.89 %
     - 0.8 %
     - benches/dev/slope_mismatch.sp, extracted ramp
   * - of which lw_ramp's mirrors
     - 0.55 %
     -
     -
   * - of which lw_slope's copy of I_VR
     - 0.35 %
     -
     -
   * - of which lw_slope's OTA offset (1.92 mV)
     - 0.27 %
     -
     -
   * - of which the resistor
     - 0.18 %
     -
     -

The slope budget is still missed, and signoff/pending keeps it open with its attempts in
doc/failures.rst.

The fraction of channels that the trim cannot reach follows from the slope σ and the codes that
the search keeps on the extracted ramp with nominal devices (trim bench, ``signoff sim`` with
``--samples 0``). One code is 1/212 of the current at code 64.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code kept
     - Margin to the end of the trim
     - Channels beyond it at σ = 0.89 %
   * - ss_hot
     - 117
     - 3.7 % to code 127
     - under 0.01 %
   * - ff_cold
     - 5
     - 3.3 % to code 0
     - about 0.01 %
   * - ff at 1.89 V and 85 °C, res and cap high (crossed)
     - 120
     - 2.6 % to code 127
     - about 0.2 %
   * - ss at 1.71 V and −20 °C, res and cap low (crossed)
     - 3
     - 2.0 % to code 0
     - about 1.2 %

The ramp capacitor's plates (21.59 µm) were sized on the extracted ramp so that the two ends sit
within one code of an even split over these four corners. A channel beyond an end keeps code 0
or 127 and sets CAL_FAIL.

Crossed corners
---------------

benches/dev/crossed.toml adds four corners to the locked five, for ``signoff sim`` only: ss at
1.71 V and −20 °C with res and cap low, ff at 1.89 V and 85 °C with res and cap high, ff at
1.71 V and 85 °C with res and cap low, and ss at 1.89 V and −20 °C with res and cap high. Each
block's shortest bench ran once at each of them (startup, wake, stability, the block design
benches, standby at ff and 1.71 V, and the trim bench with 8 samples at the first two). These
runs came before the signal path was drawn and were not repeated on the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, low RC
     - ff, high RC
     - ff, 1.71 V
     - ss, 1.89 V
   * - Bias start-up (µs)
     - 0.122
     - 0.152
     - 0.138
     - 0.178
   * - Wake-up (µs)
     - 0.658
     - 0.474
     - 0.574
     - 0.449
   * - Phase margin of the slope loop (°)
     - 67.7
     - 76.1
     - 65.3
     - 78.2
   * - Comparator delay, worst (ns)
     - 10.2
     - 14.7
     - 10.7
     - 13.8
   * - Trim code kept, samples
     - 3, 1 to 4
     - 120, 116 to 121 (after the fix below)
     -
     -

Start-up, wake-up, stability, the sample settling, the comparator's delay and its change, the
ramp's trim ratios and standby (0.15 µA) all hold at the crossings. Three results were found:

- At ff with high resistors and 85 °C, one mismatch sample of the trim bench did not run. Its
  characterisation deck solved its operating point awake, and lw_bias settled in its
  zero-current state with the start-up latch already cleared. The characterisation decks now
  start asleep and release PD 1 ns into the run, as the controller wakes the channel, and all 8
  samples then ran, with codes 116 to 121 and gain errors of at most 0.44 %. The bias start-up
  from supply ramps and PD toggles (row bias_startup) was never affected.
- At ss with low resistors and −20 °C, the followers' current sources keep 14 mV of saturation
  margin at the top of the 0.81 V sweep, against 53 mV at ss_cold, because lw_bias gives about
  57 % more current with low resistors. At 0.78 V, the top of the ramp's window, the margin is
  48 mV. No row is missed.
- At the same crossing the cascode bias of lw_ramp sits at 0.08 V, with its sink in triode.
  The ramp's trim ratios are unchanged there.

The phase margins above were taken with the kept lw_slope. The other figures were taken while
lw_slope was being changed, and its slope, bias and wake-up figures did not move with it.
