# lulwilk

lulwilk is the per-channel Wilkinson digitizer of a Cherenkov-camera readout ASIC on SKY130. A
held sample is read by a PMOS source follower and compared with a linear ramp, which a replica
follower reads so that both comparator inputs carry the same level shift. A 10-bit Gray counter
at 250 MHz is latched when the comparator fires, which gives 0.5 mV a count over a 0.49 V span
in 4.1 us. The ramp slope is set by VREF across a poly resistor and trimmed by a 7-bit array, so
that the 0.70 V reference lands 900 counts above the 0.25 V zero level. Every result is reported
less the zero count, and every analog block sleeps between triggers.

```
 VSIG ─5k─┐ lw_sample                 lw_follower (signal)
 VZERO ───┼─[TG mux]──┬─ VHOLD ─────[PMOS SF]──── vf_sig ───┐  lw_comp
 VREF ────┘           │                                     ├─[preamp]─[inverters]─ CMP ─┐
                    C_H 1 pF               lw_follower (replica)                          │
 VREF ─[lw_slope: OTA + res_high_po]─ IREF ─┐   ┌─ RAMP ─[PMOS SF]─ vf_ramp ─┘            │
                                            ▼   │                                         ▼
 lw_bias (beta multiplier,          lw_ramp: 7-bit trim array, 19:1 cascoded       lw_ctrl (SystemVerilog)
   start-up, PD) ─ IB_* to          PMOS source, C_R 4 pF, reset to VRST           Gray counter, latch, wake,
   every block                                                                     zero subtraction
```

## Results

<!-- results start -->
<!-- results end -->

## Getting started

You need the sign-off command `signoff`, ngspice 45 with its d_cosim code model and the ivlng
shim, Icarus Verilog 13, Verilator 5.046, Magic 8.3, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, Tcl 8.6 with tcllib, and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs
Tcl, tcllib, make and patch from Debian's packages and checks that the rest is on the machine.
`signoff` is the project's sign-off: only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every failure is on the open list in signoff/pending.

```
make convert   # one whole-channel conversion at the typical corner
make check     # the tests, then signoff run on each configuration in signoff/
```

`make convert` characterises the blocks at tt, writes the model's parameters, runs the
controller's power-up calibration on the model, then lets the channel wake from sleep and convert
0.49 V above zero on transistors with the controller co-simulated and the code, pedestal and ZERO
of the model's calibration written through the register port. It prints the registers, the
result and its error in LSB.

## Operation

A conversion starts asleep. The trigger wakes every block, and the selected input is placed on
C_H while the ramp is held at VRST. After 375 cycles (1.5 us) the mux opens, and two cycles later,
on the last hold cycle, the ramp is released and the latch is cleared. Counting starts PEDESTAL
cycles later (0 to 127), so the zero level lands near count 8. The comparator's rising edge
latches the Gray word, which is read through a two-flop synchroniser. raw is the binary count,
result is raw less ZERO (floored at 0, two cycles later), and OVF is set when no edge comes within
1024 cycles. An edge that is already there when counting starts reads 0 without OVF. The channel
then returns to sleep.

The controller calibrates at reset release while cal_req is high, and on each rising edge of
cal_req. It wakes once, and a 7-step binary search converts the zero level and the reference at
each trial trim code with PEDESTAL = 0, keeping the code whose reference lands nearest 900 counts
above the zero. The zero count of the kept code sets the pedestal so that a final zero conversion,
which gives ZERO, lands at 8. A calibration takes 15 conversions (17 when the search ends at code
0), under 80 us. cal_fail is set when the kept code is 0 or 127 or ZERO reads 0. The registers can
also be written while asleep, which is how the transistor benches take the model's calibration.
doc/datasheet.rst gives the timing, the registers and the figures.

### Channel ports (lw_channel)

| Port | Dir | Meaning |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and digital supplies, both at the corner's vdd |
| VSIG, VZERO, VREF | in | signal, zero level (0.25 V) and calibration reference (0.70 V) |
| VRST | in | ramp reset level (0.23 V) |
| PD | in | power-down, high asleep |
| S_SIG, S_ZERO, S_REF | in | mux selects |
| RAMP_RST | in | ramp reset, high holds the ramp at VRST |
| T0..T6 | in | trim code, T0 the LSB |
| CMP | out | comparator, returned through a kit buffer on VDDD |

Every control input is buffered by a sky130_fd_sc_hd__buf_2 on VDDD inside lw_channel.

### Controller ports (lw_ctrl)

| Port | Dir | Meaning |
|---|---|---|
| clk, rst_n | in | 250 MHz counter clock, asynchronous reset |
| trig | in | start a conversion |
| sel[1:0] | in | input to convert: 0 or 3 signal, 1 zero level, 2 reference |
| cal_req | in | request a calibration, on its rising edge or held high through reset |
| cmp | in | comparator, asynchronous |
| wr_trim, trim_in[6:0] | in | load the trim code while asleep |
| wr_zero, zero_in[9:0] | in | load ZERO while asleep |
| wr_pedestal, pedestal_in[6:0] | in | load the pedestal while asleep |
| pd, s_sig, s_zero, s_ref, ramp_rst, trim[6:0] | out | analog controls |
| pedestal[6:0] | out | cycles between ramp release and count start |
| result[9:0], raw[9:0], zero[9:0] | out | zero-subtracted result, raw count, ZERO |
| done, busy, ovf | out | conversion finished (held until the next), running, no edge |
| cal_done, cal_fail | out | calibration finished, and its code or ZERO out of range |
| missed | out | a trigger, cal_req edge or register write came while busy |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and lw_channel, the top |
| layout/ | the Magic script that draws lw_ramp, and the merge of its extracted units |
| rtl/ | the controller, its Gray counter and the d_cosim wrapper |
| model/ | the channel's real-number model and the bench that runs it with the controller |
| flow/ | the stock OpenROAD flow's configuration and constraints for the controller |
| benches/ | ngspice decks and Tcl command benches that signoff runs; benches/dev/ holds design benches, benches/records/ the long records |
| tcl/lulwilk/ | the measurement package: waveforms, counts, curves, INL, the model's parameters, channel runs |
| tests/ | tcltest suite with its cases, the controller's testbench in tests/logic/, planted faults in tests/faults/ |
| signoff/ | the configurations (lulwilk.toml for the channel, lw_ramp.toml for the drawn ramp), the locked limits and the open items |
| doc/ | datasheet, design review, design failures, performance notes, long records |

Design benches run with `signoff sim benches/dev/dev.toml BENCH --corner tt`, and at the crossed
corners with `signoff sim benches/dev/crossed.toml BENCH --corner NAME`. The records too long
for CI run with `make record-calibration` and `make record-linearity` and are written to
doc/records/.

## Layout

lw_ramp is drawn by layout/lw_ramp.tcl in Magic from the kit's device generators. The NMOS units
of the reference diode, the base, the trim bits and the dummies form one common-centroid array,
the boost-stop and cascode-bias units sit in rows of their own, the PMOS sum and output units are
interdigitated, and C_R is four MIM plates above the array. `make layout` writes
build/layout/lw_ramp.gds, and `make extraction` extracts it through `signoff extract` and merges
its parallel units into instances with m and mult for simulation. signoff/lw_ramp.toml holds the
drawn block to DRC, LVS and its wake-up, and every bench of signoff/lulwilk.toml simulates the
extracted ramp.

![lw_ramp layout](doc/lw_ramp_layout.png)

The picture is drawn by `make layout-picture` (layout/render.py with KLayout's Python module in
`$PYTHON_EXE`).
