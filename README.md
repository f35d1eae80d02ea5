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

The table is `spec/table.md` of `signoff run signoff/lulwilk.toml` in `.ci/run` on a clean clone
of commit f175dd0 (21 December 2026, verdict SIGNOFF OPEN; signoff/lw_ramp.toml SIGNOFF PASS),
and the same run on commit 9ea98b7 gave the same table,
with a column for the source of each figure. lw_ramp is simulated from its extracted layout, with
its parallel units merged, and every other block from its schematic netlist, all on
transistors. Worst is the worst value over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot
(and the mismatch samples, where a row has them). The open rows and their reasons are in
signoff/pending.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Wake-up to 1 % of final | ≤ 1.5 us | 0.775 us | ss_hot | extracted ramp, schematic bias and slope | met |
| Wake-up, stretch | ≤ 0.8 us | 0.775 us | ss_hot | extracted ramp, schematic bias and slope | met (stretch) |
| Ramp gain error after the search | ≤ 0.75 % | 0.444 % | ss_cold | extracted ramp, schematic blocks | met |
| Ramp gain error, 8 mismatch samples at tt | ≤ 0.75 % | 0.444 % | tt sample 8 | extracted ramp, schematic blocks | met |
| Ramp gain error, 8 mismatch samples at ss_hot and ff_cold (project's own row) | ≤ 0.75 % | 0.333 % | ss_hot sample 2 | extracted ramp, schematic blocks | met |
| Conversion of 0.05 V above zero | ≤ 6 LSB | 1 LSB | tt | extracted ramp, schematic blocks | met |
| Conversion of 0.25 V above zero | ≤ 6 LSB | 2 LSB | ss_cold | extracted ramp, schematic blocks | met |
| Conversion of 0.45 V above zero | ≤ 6 LSB | 4 LSB | ss_cold | extracted ramp, schematic blocks | met |
| INL over the 0.49 V span | ≤ 1.5 LSB | | | model, not built | open |
| INL, stretch | ≤ 0.75 LSB | | | model, not built | not measured (stretch) |
| Input-referred noise, estimate from .noise from 1 Hz | ≤ 0.35 mV | 0.206 mV | ff_hot | schematic | met |
| Active power of the analog blocks, tt | ≤ 0.6 mW | 0.232 mW | tt | extracted ramp, schematic blocks | met |
| Standby current, PD high, ff_hot | ≤ 2 uA | 0.206 uA | ff_hot | extracted ramp, schematic blocks | met |
| Model against transistors at 0.25 V above zero | ≤ 2 LSB | | | model, not built | open |
| Wake from standby and convert 0.49 V above zero, tt | ≤ 6 LSB | 1 LSB | tt | extracted ramp, schematic blocks | met |
| Wake from standby and convert 0.49 V above zero | ≤ 6 LSB | 4 LSB | ss_cold | extracted ramp, schematic blocks | met |
| The same, 8 mismatch samples at ss_cold (project's own row) | ≤ 6 LSB | 5 LSB | ss_cold sample 8 | extracted ramp, schematic blocks | met |
| Phase margin of the slope reference loop | ≥ 60° | 63.5° | ff_hot | extracted ramp, schematic slope | met |
| Bias start-up from zero current | ≤ 5 us | 0.189 us | ss_cold | schematic | met |
| Controller bench failures, reset unknowns | 0 | | | logic bench, not built | open |
| Controller flow: violations, setup and hold slack | 0, ≥ 0 ns | | | flow, not run | open |

Until the model is built, the convert bench prints the agreement of the Tcl prediction from
block simulations with the transistor code at 0.25 V as prediction_agree_lsb (worst 2 LSB, at
ss_hot and ff_hot in the same run). It does not stand in for the model's row.

## Getting started

You need the sign-off command `signoff`, ngspice 45 with its d_cosim code model and the ivlng
shim, Icarus Verilog 13, Verilator 5, Magic 8.3, Tcl 8.6 with tcllib, and the sky130A PDK under
`$PDK_ROOT`. `.ci/run` installs Tcl, tcllib, make and patch from Debian's packages and checks
that the rest is on the machine. `signoff` is
the project's sign-off: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failure is on the open list in signoff/pending.

```
make convert   # one whole-channel conversion at the typical corner
make check     # the tests, then signoff run on each configuration in signoff/
```

`make convert` characterises the blocks at tt, searches the trim code on the prediction, converts
the zero level, then lets the channel wake from sleep and convert 0.49 V above zero with the
controller co-simulated. It prints the trim code, ZERO, the result and its error in LSB.

## Operation

A conversion starts asleep. The trigger wakes every block, and the selected input is placed on
C_H while the ramp is held at VRST. After 375 cycles (1.5 us) the mux opens, and two cycles later
the ramp is released. Counting starts 23 cycles after release, so the zero level lands near
count 20. The comparator's rising edge latches the Gray word, which is read through a two-flop
synchroniser. raw is the binary count, result is raw less ZERO (floored at 0), and OVF is set
when no edge comes within 1024 cycles. An edge that is already there when counting starts reads
0 without OVF. The channel then returns to sleep.

The trim code and ZERO are written through the register port. The power-up search that finds
them is not built in the controller yet (see signoff/pending). The benches run the same search in
Tcl on counts predicted from block simulations at the bench's corner, then convert on
transistors at the code that it keeps.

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
| cal_req | in | request calibration (the search is not built yet) |
| cmp | in | comparator, asynchronous |
| wr_trim, trim_in[6:0] | in | load the trim code |
| wr_zero, zero_in[9:0] | in | load ZERO |
| pd, s_sig, s_zero, s_ref, ramp_rst, trim[6:0] | out | analog controls |
| result[9:0], raw[9:0], zero[9:0] | out | zero-subtracted result, raw count, ZERO |
| done, busy, ovf | out | conversion finished (held until the next), running, no edge |
| cal_done, cal_fail | out | calibration status (held low until the search is built) |
| missed | out | a trigger, cal_req edge or register write came while busy |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and lw_channel, the top |
| layout/ | the Magic script that draws lw_ramp, and the merge of its extracted units |
| rtl/ | the controller, its Gray counter and the d_cosim wrapper |
| benches/ | ngspice decks and Tcl command benches that signoff runs; benches/dev/ holds design benches |
| tcl/lulwilk/ | the measurement package: waveforms, counts, the trim search, prediction, channel runs |
| tests/ | tcltest suite with its cases, and the controller's testbench in tests/logic/ |
| signoff/ | the configurations (lulwilk.toml for the channel, lw_ramp.toml for the drawn ramp), the locked limits and the open items |
| doc/ | design review, design failures, performance notes |

Design benches run with `signoff sim benches/dev/dev.toml BENCH --corner tt`, and at the crossed
corners with `signoff sim benches/dev/crossed.toml BENCH --corner NAME`.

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
