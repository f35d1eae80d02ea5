Datasheet
=========

The lulwilk channel converts one held sample of the camera's readout to a 10-bit code of 0.5 mV a
count, over a 0.49 V span above its zero level. The analog part, lw_channel, places the selected
input on a 1 pF hold capacitor and reads it with a PMOS source follower. A replica follower reads
a linear ramp, so both comparator inputs carry the same level shift. The controller, lw_ctrl,
counts a 250 MHz clock in Gray code and latches the word when the comparator fires. The ramp's
slope is set by VREF across a poly resistor and trimmed by a 7-bit current array. The controller
searches the trim code at power-up so that the 0.70 V reference lands 900 counts above the 0.25 V
zero level, and it reports every result less the zero count (ZERO). Every analog block sleeps
between triggers and wakes while the input is sampled.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - Resolution
     - 10 bits, 0.5 mV a count
   * - Input span
     - 0.25 V (the zero level) to 0.74 V
   * - Counter
     - 10-bit Gray code at 250 MHz, 1024 cycles a window
   * - Conversion
     - 1405 + PEDESTAL cycles from the trigger, 5.62 µs plus 4 ns a pedestal cycle
   * - Calibration
     - at most 17 conversions after one wake, under 80 µs
   * - Supplies
     - VDDA and VDDD, 1.71 to 1.89 V
   * - Temperature
     - −20 to 85 °C

::

    VSIG ─5k─┐ lw_sample                 lw_follower_pair (signal)
    VZERO ─5k┼─[TG mux]──┬─ VHOLD ─────[PMOS SF]──── vf_sig ───┐  lw_comp
    VREF ──5k┘           │                                     ├─[preamp]─[inverters]─ CMP ─┐
                       C_H 1 pF               lw_follower_pair (replica)                     │
    VREF ─[lw_slope: OTA + res_high_po]─ IREF ─┐   ┌─ RAMP ─[PMOS SF]─ vf_ramp ─┘            │
                                               ▼   │                                         ▼
    lw_bias (beta multiplier,          lw_ramp: 7-bit trim array, 19:1 cascoded       lw_ctrl (SystemVerilog)
      start-up, PD) ─ IB_* to          PMOS source, C_R 4 pF, reset to VRST           Gray counter, latch, wake,
      every block                                                                     zero subtraction

The 5 kΩ on VSIG, VZERO and VREF is the source resistance that the benches drive each input through.

Pins and ports
--------------

The analog channel is the subcircuit lw_channel in cells/lw_channel.spice. Every control input is
buffered by a sky130_fd_sc_hd__buf_2 on VDDD inside it, and CMP is returned through another.

.. list-table:: lw_channel
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog supply
   * - VDDD
     - supply
     - supply of the control buffers and the CMP buffer
   * - VSS
     - supply
     - ground
   * - VSIG
     - in
     - signal to convert
   * - VZERO
     - in
     - zero level, 0.25 V
   * - VREF
     - in
     - calibration reference and slope reference, 0.70 V
   * - VRST
     - in
     - ramp reset level, 0.23 V
   * - PD
     - in
     - power-down, high asleep
   * - S_SIG, S_ZERO, S_REF
     - in
     - mux selects, high to place VSIG, VZERO or VREF on the hold capacitor
   * - RAMP_RST
     - in
     - high holds the ramp at VRST
   * - T0..T6
     - in
     - trim code, T0 the LSB
   * - CMP
     - out
     - comparator, high once the ramp has passed the held sample

The controller is the module lw_ctrl in rtl/lw_ctrl.sv, with its Gray counter lw_gray in
rtl/lw_gray.sv. Its parameter WAKE_CYCLES (375) sets the wake and sample phase.

.. list-table:: lw_ctrl
   :header-rows: 1
   :widths: 22 8 10 60

   * - Port
     - Width
     - Direction
     - Function
   * - clk
     - 1
     - in
     - 250 MHz counter clock
   * - rst_n
     - 1
     - in
     - asynchronous reset, released on clk through two flops
   * - trig
     - 1
     - in
     - a rising edge starts a conversion
   * - sel
     - 2
     - in
     - input to convert: 0 or 3 the signal, 1 the zero level, 2 the reference
   * - cal_req
     - 1
     - in
     - high at reset release, or a rising edge, starts a calibration
   * - cmp
     - 1
     - in
     - comparator from CMP, asynchronous
   * - wr_trim, trim_in
     - 1, 7
     - in
     - write the trim code
   * - wr_zero, zero_in
     - 1, 10
     - in
     - write ZERO
   * - wr_pedestal, pedestal_in
     - 1, 7
     - in
     - write the pedestal
   * - pd
     - 1
     - out
     - to PD
   * - s_sig, s_zero, s_ref
     - 1 each
     - out
     - to S_SIG, S_ZERO and S_REF
   * - ramp_rst
     - 1
     - out
     - to RAMP_RST
   * - trim
     - 7
     - out
     - trim code, to T0..T6 with trim[0] on T0
   * - pedestal
     - 7
     - out
     - pedestal register
   * - result
     - 10
     - out
     - raw less ZERO, floored at 0
   * - raw
     - 10
     - out
     - latched count in binary
   * - zero
     - 10
     - out
     - ZERO register
   * - done
     - 1
     - out
     - a conversion has finished, held until the next conversion or calibration starts
   * - busy
     - 1
     - out
     - the channel is awake
   * - ovf
     - 1
     - out
     - no comparator edge came in the window
   * - cal_done
     - 1
     - out
     - the last calibration has finished
   * - cal_fail
     - 1
     - out
     - the last calibration kept code 0 or 127, or read ZERO as 0
   * - missed
     - 1
     - out
     - a trigger, cal_req edge or register write came while busy

Registers
---------

The registers are written through their write strobes while the channel is asleep. A write
while busy is ignored and sets missed. A calibration overwrites all three.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 66

   * - Register
     - Bits
     - Reset
     - Function
   * - trim
     - 7
     - 64
     - trim code of the ramp's current array
   * - pedestal
     - 7
     - 23
     - cycles between the ramp's release and the start of counting
   * - ZERO
     - 10
     - 0
     - count of the zero level, subtracted from every raw count

Operation
---------

A conversion starts asleep, with PD high and the ramp held at VRST. A rising edge on trig wakes
every block and closes the switch that sel selects, so the input settles on the hold capacitor
while the blocks wake. The switch opens after 375 cycles (1.5 µs). The ramp is released and the
latch armed at the end of the second hold cycle, and counting starts PEDESTAL cycles later. The
comparator's rising edge latches the Gray word, and the latch flag reaches the clock domain
through two flops. The channel goes back to sleep after the result cycles.

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 14 14 28

   * - Phase
     - Cycles
     - PD
     - Mux switch
     - RAMP_RST
     - Counter and latch
   * - Sleep
     -
     - high
     - open
     - high
     - latch cleared
   * - Sample
     - 375 (1.5 µs)
     - low
     - selected one closed
     - high
     - latch cleared
   * - Hold
     - 2
     - low
     - open
     - high, falls at the end
     - latch armed at the end
   * - Pedestal
     - PEDESTAL (23 after reset)
     - low
     - open
     - low
     - counter held at 0
   * - Count
     - 1024 (4.096 µs)
     - low
     - open
     - low
     - counter runs
   * - Result
     - 4
     - low
     - open
     - low
     - raw after the second cycle, result and done after the fourth

raw is the latched word in binary, and result is raw less ZERO, floored at 0. When no edge comes
within the window, ovf is set, raw reads 1023 and result 1023 less ZERO. An edge that is already
there when counting starts reads 0 without ovf, and so does an edge in the pedestal. busy rises
on the clock edge that takes the trigger and falls at the end of the result phase. A trig held
high through reset does not start a conversion.

With ZERO at 8, the zero level reads about 8 and the top of the span (0.49 V above zero) about
988, which leaves about 35 counts before the window closes.

Calibration
-----------

A calibration starts at reset release while cal_req is high, and on each rising edge of cal_req
while the channel is asleep. A cal_req edge on the same clock as a trig edge wins, and the
trigger sets missed. The controller wakes the channel once, with every switch open, for 375
cycles, and then runs its conversions back to back. Each of them samples its input for 64
cycles.

1. The search runs at PEDESTAL = 0. Each of its 7 steps, from bit 6 down to bit 0, converts the
   zero level and then the reference at the trial code and compares reference less zero with
   900. A pair that reads more than 900, or that overflows in either conversion, is too slow,
   and the step keeps its bit.
2. The search ends with the kept code and the code above it both converted. The one whose
   difference is nearer to 900 is kept, the lower on a tie. When the search kept no bit, code 0
   has not been converted yet, and one more pair converts it.
3. The pedestal is set to the kept code's zero count less 8, clamped to 0..127.
4. One final zero conversion at the kept code and the new pedestal gives ZERO, which lands
   near 8. Each pair's zero conversion starts 49 cycles after the trim code moves, before the
   ramp current has settled, so the pedestal can come out short and ZERO read above 9, as it
   does at ff_cold with mismatch.

cal_done is set at the end. cal_fail is set with it when the kept code is 0 or 127, where the
trim range may have run out, or when ZERO reads 0. A calibration takes 15 conversions, or 17
when the search keeps no bit. That is under 80 µs at any pedestal. The trim output follows each
trial from the start of its pair, so the channel's T0..T6 always see the code under test.

The trim, pedestal and ZERO hold near the temperature and supply at which the calibration ran.
The slope moves by about 0.05 % of gain a degree (the codes kept at −20 and 85 °C in
Performance, section Search and conversion at each corner), so a calibration kept through a
large temperature change fails the conversion and gain-error rows. Raise cal_req again whenever
the die temperature has moved by more than 5 °C since the last calibration.

Performance, section Mismatch, gives the codes that the search keeps at each corner and the
fraction of channels that mismatch can push beyond either end of the trim.

Supplies and conditions
-----------------------

VDDA and VDDD are both at the corner's supply. The levels below are those that every bench
applies: VSIG, VZERO and VREF through 5 kΩ each, and VRST through 200 Ω.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - VDDA, VDDD
     - 1.71 to 1.89 V
   * - Temperature
     - −20 to 85 °C
   * - VZERO
     - 0.25 V
   * - VREF
     - 0.70 V
   * - VRST
     - 0.23 V
   * - clk
     - 250 MHz

The specification's five corners are the ones that every row is judged at, unless the row names
fewer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - −20
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff
     - 1.89
     - −20
     - low
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

Electrical characteristics
--------------------------

Each row below is a row of the specification (signoff/lulwilk.limits.toml), or one of the
project's own in signoff/lulwilk.toml. The source column says what was simulated. lw_ramp,
lw_follower_pair, lw_comp and lw_sample are simulated from their extracted layouts (lw_ramp with
its parallel units merged), and lw_bias and lw_slope from their schematic netlists, all on
transistors. Rows marked model come from the real-number model, and the noise is an estimate from
.noise.

.. results start

This table is generated by doc/results.tcl from ``signoff run signoff/lulwilk.toml`` on commit
1ab6833, in /tmp/tmp.2w7IRRhJN3/main/build/signoff/lulwilk (verdict SIGNOFF PASS). That run is
.ci/run on a clean clone with an empty HOME, 34 min 10 s on 8 cores. Worst is the worst value over
the row's corners, and over its mismatch samples where it has them. The open rows are listed with
their reasons in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 18 10

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Status
   * - Wake-up, enable to bias and ramp current within 1% of final
     - ≤ 1.5 µs
     - 0.777 µs
     - ss_hot
     - extracted lw_ramp, lw_follower_pair, lw_comp, schematic blocks
     - met
   * - Wake-up, stretch
     - ≤ 0.8 µs
     - 0.777 µs
     - ss_hot
     - extracted lw_ramp, lw_follower_pair, lw_comp, schematic blocks
     - met (stretch)
   * - Ramp gain error, reference minus zero count against 900, at the code the search selects at that corner
     - ≤ 0.75 %
     - 0.333 %
     - ss_cold
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Ramp gain error with mismatch, 8 fixed-seed samples
     - ≤ 0.75 %
     - 0.222 %
     - tt, sample 1
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Conversion of 0.05 V above zero against ideal
     - ≤ 6 LSB
     - 0 LSB
     - tt
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Conversion of 0.25 V above zero against ideal
     - ≤ 6 LSB
     - 2 LSB
     - ss_cold
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Conversion of 0.45 V above zero against ideal
     - ≤ 6 LSB
     - 3 LSB
     - ss_cold
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - INL across the 0.49 V span
     - ≤ 1.5 LSB
     - 0.807 LSB
     - ff_cold
     - model
     - met
   * - INL across the 0.49 V span, stretch
     - ≤ 0.75 LSB
     - 0.807 LSB
     - ff_cold
     - model
     - unmet (stretch)
   * - Input-referred noise of the hold capacitor, both followers and the comparator
     - ≤ 0.35 mV
     - 0.194 mV
     - ff_hot
     - extracted lw_follower_pair, lw_sample, lw_comp, schematic blocks, estimate from .noise
     - met
   * - Active power of the analog blocks
     - ≤ 0.6 mW
     - 0.232 mW
     - tt
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Standby current of the analog blocks with power-down asserted
     - ≤ 2 µA
     - 0.162 µA
     - ff_hot
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Model against transistors, zero-subtracted code for 0.25 V above zero
     - ≤ 2 LSB
     - 1 LSB
     - tt
     - model against extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Whole channel on transistors wakes from standby and converts 0.49 V above zero, typical
     - ≤ 6 LSB
     - 2 LSB
     - tt
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Whole channel on transistors wakes from standby and converts 0.49 V above zero
     - ≤ 6 LSB
     - 3 LSB
     - ss_cold
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Phase margin of the slope reference loop
     - ≥ 60°
     - 63.5°
     - ff_hot
     - extracted lw_ramp, schematic blocks
     - met
   * - Bias start-up from the zero-current state, after supply ramps and power-down release
     - ≤ 5 µs
     - 0.189 µs
     - ss_cold
     - schematic
     - met
   * - Controller bench failures
     - ≤ 0
     - 0
     - tt
     - controller (logic bench)
     - met
   * - Unknown controller outputs after reset
     - ≤ 0
     - 0
     - tt
     - controller (logic bench)
     - met
   * - Routing, DRC and antenna violations of the controller in the stock flow
     - ≤ 0
     - 0
     - tt
     - controller (flow bench)
     - met
   * - Worst setup slack at the slow and fast corners with a 5% derate
     - ≥ 0 ns
     - 0.086 ns
     - tt
     - controller (flow bench)
     - met
   * - Worst hold slack at the slow and fast corners with a 5% derate
     - ≥ 0 ns
     - 0.098 ns
     - tt
     - controller (flow bench)
     - met
   * - Ramp gain error with mismatch at the trim range's ends, 8 fixed-seed samples (project's own row)
     - ≤ 0.75 %
     - 0.444 %
     - ss_hot, sample 8
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Whole channel on transistors wakes from standby and converts 0.49 V above zero, 8 fixed-seed mismatch samples (project's own row)
     - ≤ 6 LSB
     - 5 LSB
     - ss_cold, sample 7
     - extracted lw_ramp, lw_follower_pair, lw_sample, lw_comp, schematic blocks
     - met
   * - Bow of the held level less the input against the line through its ends at 0.25 and 0.74 V, on the drawn lw_sample (project's own row)
     - ≤ 0.5 LSB
     - 0.141 LSB
     - ff_hot
     - extracted lw_follower_pair, lw_sample, schematic blocks
     - met
   * - Spread of the Gray bits' arrivals at the latch, earliest min path to latest max path, worse of the slow and fast corners with the 5% derate (project's own row)
     - ≤ 1 ns
     - 0.708 ns
     - tt
     - controller (flow bench)
     - met

.. results end

Plots
-----

.. figure:: plots/ramp.png
   :alt: Ramp voltage against time at trim codes 0, 64 and 127

   The ramp from its release at codes 0, 64 and 127, built as the model builds it from the
   model's parameters that the INL bench wrote at tt (``signoff sim signoff/lulwilk.toml inl
   --corner tt``) on commit e5b4f52. The parameters were characterised on the extracted
   lw_ramp, lw_follower_pair, lw_comp and lw_sample with schematic lw_bias and lw_slope.

.. figure:: plots/transfer.png
   :alt: Transfer curve and INL of the model

   Transfer curve and INL of the model in the same run (INL 0.326 LSB at tt). The model
   calibrates itself through the controller and then converts a sweep of the input in steps of
   one LSB, across the span and past it, and the conversions that overflow are left out. The INL
   is taken against the endpoint line through the transitions of codes 1 and 979, each placed
   by bisection to 0.01 LSB, as the INL bench takes it.

.. figure:: plots/wake.png
   :alt: Supply and ramp currents after PD falls, normalised to their final values

   Wake-up at tt from benches/dev/wake_plot.sp (``signoff sim benches/dev/dev.toml wake_plot
   --corner tt``), which is the wake bench that also writes its currents, on commit e5b4f52.
   lw_ramp, lw_follower_pair and lw_comp are extracted, and lw_bias and lw_slope are schematic.
   The follower pair and the comparator are metered in their own supplies. The grey band is
   ±1 % of each final value, and each legend entry gives the time after which that current stays
   inside it. The ramp current peaks at 25 times its final value during the wake boost, which is
   off the top panel.

.. figure:: lw_ramp_layout.png
   :alt: Layout of lw_ramp

   The drawn ramp generator, lw_ramp (layout/render.py).

.. figure:: lw_follower_pair_layout.png
   :alt: Layout of lw_follower_pair

   The drawn signal and replica followers, lw_follower_pair: the current-source array above, the
   follower fingers in four well groups below.

.. figure:: lw_comp_layout.png
   :alt: Layout of lw_comp

   The drawn comparator, lw_comp.

.. figure:: lw_sample_layout.png
   :alt: Layout of lw_sample

   The drawn input mux and hold capacitor, lw_sample, with C_H on the right.

Using the model
---------------

model/lw_channel_model.sv holds lw_channel_model, a timed real-number model of lw_channel for
the camera chip's simulation. Its ports are those of lw_channel, with the supplies and the
analog inputs (VSIG, VZERO, VREF, VRST) as real and the rest as logic. It reads a parameter file
of one corner and one mismatch sample. The file is written as channel.params into the run folder
of every characterisation (the trim, convert, function and inl benches, at each corner and
sample). It holds the reset level, the wake time, the ramp at code 0 and at each bit alone, the
followers' transfer curves, the comparator's delay at eight common-mode levels at code 127, each
taken from a ramp released 60 mV below its meeting with a 0.5 ns step around the edge, and the
comparator's offset.

The model wakes a fixed time after PD falls, holds the selected input while its switch is
closed, and builds the ramp of the trim code from the code-0 ramp and the bits that are set. It
raises CMP when the followed ramp meets the followed sample, after the comparator's delay at
that level. It does not model supply current or noise.

Give each instance its file through PARAMETERS, or give every instance without it one file with
the plusarg +lw_parameters=FILE. Connect it to lw_ctrl as model/lw_model_bench.sv does:

.. code-block:: systemverilog

   lw_channel_model #(
     .PARAMETERS("build/signoff/lulwilk/spec/trim/tt/channel.params")
   ) channel (
     .vdda(1.8), .vddd(1.8), .vss(0.0),
     .vsig(vsig), .vzero(0.25), .vref(0.70), .vrst(0.23),
     .pd(pd), .s_sig(s_sig), .s_zero(s_zero), .s_ref(s_ref), .ramp_rst(ramp_rst),
     .t0(trim[0]), .t1(trim[1]), .t2(trim[2]), .t3(trim[3]),
     .t4(trim[4]), .t5(trim[5]), .t6(trim[6]),
     .cmp(cmp)
   );

The project builds the model and the controller with Verilator 5 (``--binary --timing``, see
model/Makefile.inc), which runs the INL bench's sweep about ten times faster than Icarus. A
missing or malformed parameter file stops the simulation with $fatal.

Regenerating this datasheet
---------------------------

The results table is written between its two marker lines by doc/results.tcl, from the run
folder of ``signoff run signoff/lulwilk.toml`` and the commit that it ran on. The same command
fills the README's table. It fails on a missing run folder, a missing figure or a line of
spec/table.md that it cannot read.

::

    signoff run signoff/lulwilk.toml
    tclsh doc/results.tcl build/signoff/lulwilk COMMIT

The plots are written by the Tcl scripts in doc/plots/ with gnuplot's pngcairo terminal, each
from a run folder that you name, and each labels its plot with that run's bench, corner and the
commit that you give.

::

    signoff sim signoff/lulwilk.toml inl --corner tt --out build/datasheet/inl
    tclsh doc/plots/ramp.tcl build/datasheet/inl/spec/inl/tt COMMIT
    tclsh doc/plots/transfer.tcl build/datasheet/inl/spec/inl/tt COMMIT
    signoff sim benches/dev/dev.toml wake_plot --corner tt --out build/datasheet/wake
    tclsh doc/plots/wake.tcl build/datasheet/wake/spec/wake_plot/tt COMMIT

Open items
----------

signoff/pending lists every open item with its reason. The one that bears on integration is the
slope mismatch, whose σ of 0.89 % at code 64 is over its 0.8 % budget (Performance, section
Mismatch), so a channel at ss_hot or ff_cold is more likely than planned to need a code beyond
the trim range. The sixteen-channel bank on one calibrated ramp is not built yet, and its parts
stand in signoff/pending. Its replicas and wiring will load the ramp with 0.5 to 0.7 pF, so the
bank's C_R is centred again on that load (Design review, cases 9 and 37 to 41).
