Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic on the kit's model values, and the plan was
fixed for every finding. A second review of the plan and the specification added two cases
(R2-1 and R2-2). Later reviews read the first cut, the model stage, and the plan for the drawn
signal path and the sixteen-channel bank. The table keeps each failing case, its severity, the
fix, and the test or run that covers it. A covering row that is not built yet is named by its
key in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A long pfet_01v8 follower at W·L ≥ 20 µm² and 10 µA needs about 1.35 V of |Vgs|, so
       the top of the span would need an output above VDDA.
     - serious
     - Followers at L = 0.2 µm, W about 100 µm, a few µA in weak inversion. The comparator
       takes 0.7 to 1.55 V with an NMOS-input preamplifier.
     - Follower transfer curves from 0.22 to 0.81 V in the characterisation of the trim,
       convert and function benches at every corner; row function at ss_cold.
   * - 2
     - ZERO converted once at the starting code. The zero count scales with 1/slope, so the
       search settles 1.1 % off at ss_hot and reads 0.05 V as 91.
     - serious
     - Each search step converts zero and reference at the same trial code and compares their
       difference with 900; ZERO is the zero conversion of the kept code.
     - tests/count.test (search-zero, search-nearest-*); rows gain_error and convert_050 at
       ss_hot and ff_cold. The logic bench case and the model's calibration wait on
       power_up_search in signoff/pending.
   * - 3
     - The first trial at code 64 overflows at ss_hot. The latch still holds the previous
       word, so the step reads "too fast" and the search walks down to code 0.
     - serious
     - The latch is cleared at each count's start. An overflow counts as more than 900.
       CAL_FAIL is set when the kept code is 0 or 127.
     - tests/count.test (search-overflow, search-top, search-bottom); tests/logic (no edge
       gives OVF with a cleared word). The model's calibration at ss_hot waits on
       power_up_search.
   * - 4
     - Trim units of 20 µm² give the array's gate line 30 to 80 pF, which takes 1.0 to 1.8 µs
       to charge against a 0.3 µs share.
     - serious
     - Units of about 4 µm² as separate instances, a line near 6 pF, and a wake boost that
       charges it at about ten times IREF until its diode conducts.
     - Row wake_up at every corner on the extracted ramp, in signoff/lulwilk.toml and
       signoff/lw_ramp.toml; row function, which converts right after waking.
   * - 5
     - The top of the span overflows the window with a +3σ offset, d = 5 and a 0.5 % gain
       error, and a last-cycle edge arrives after a 2-cycle result phase.
     - serious
     - PEDESTAL = 23, offset σ ≤ 2.2 mV, and a 3-cycle result phase that waits for the
       synchroniser.
     - Row function at every corner (0.49 V above zero). The model sweep with forced offset
       waits on model_channel.
   * - 6
     - Calibration at every reset release makes each transistor run simulate 40 to 80 µs
       first, and a trigger during calibration has no defined effect.
     - serious
     - Calibration runs while cal_req is high at reset release and on its rising edge. A
       trigger, cal_req edge or register write while busy is ignored and sets MISSED.
     - tests/logic (each of the three while busy); CPU time of one conversion in
       doc/performance.rst.
   * - 7
     - An analog clock costs about 28 time points a period, so a clocked conversion would
       not fit the CI time.
     - minor
     - The trim bench counts crossing times in Tcl at 4 ns. The clock and Gray counter run
       inside the co-simulated wrapper.
     - CPU time of one conversion in doc/performance.rst.
   * - 8
     - The active-power split left out the resistor leg, the copy into lw_ramp, the array's
       sum and the bias outputs.
     - minor
     - I_VR of 10 µA and a budget per branch.
     - Row active_power; the power bench prints each block's VDDA current.
   * - 9
     - Sixteen replica followers on one shared ramp add about 0.3 pF, which needs 1.36 of
       nominal at ss_hot, beyond the trim.
     - minor
     - No change now. The shared-ramp channel must include the load in C_R's centring or
       widen the trim.
     - Trim bench at ss_hot with 0.3 pF of MIM on RAMP, when the shared ramp is designed.
   * - R2-1
     - A channel whose mirrors and OTA offset add 4 % to the ramp current needs a code below
       0 at ff_cold (and above 127 at ss_hot). Mismatch was only simulated at tt.
     - serious
     - A budget of σ ≤ 0.8 % for the total slope mismatch (ramp mirrors, the copy of I_VR,
       the OTA's offset, the resistor). Every unit of lw_ramp is a separate instance and the
       output mirror runs in strong inversion, which brought σ from 16.1 % to 1.09 %, still
       over the budget (slope_mismatch in signoff/pending).
     - Row gain_error_mismatch_ends (8 samples at ss_hot and ff_cold, project's own);
       benches/dev/slope_mismatch.sp splits σ by cause.
   * - R2-2
     - At code 64 at ff_cold a −6.6 mV offset puts the zero edge before counting starts. With
       the latch cleared through the pedestal the edge is lost, OVF is set and the search
       runs to 127.
     - serious
     - CMP is sampled when counting starts. If it is already high, raw is 0 without OVF, so
       the pair reads fast.
     - tests/count.test (count-early, count-before-release); tests/logic (cmp high at the
       count's start).

Review of the first cut
-----------------------

A second review read the first cut (circuits, benches, controller, measurements and
co-simulation) with short probes of its own, and a third read the change to the plan that
followed. The rows below keep what they found. Rows marked as waiting name their key in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The planted standby fault (a follower's bias switch on PD instead of its complement)
       leaves standby at 0.150 µA at ff_hot, because asleep every source of the follower is
       off anyway. It cannot fail its row.
     - serious
     - The planted fault is now lw_ramp's wake-boost switch on the PD complement, in the
       schematic and in the drawn block. Asleep, VDDA then conducts through the boost into
       the clamped gate line.
     - [[fault]] wake_boost_pd on spec:standby in signoff/lulwilk.toml. Applied to a copy, it
       took standby at ff_hot from 0.21 µA to 50.8 µA (schematic ramp).
   * - 11
     - The trim bench's mismatch samples spread the zero count from 9 to 48, so 0.49 V above
       zero can land at count 1023 or beyond, and no row runs the top of the span with
       mismatch.
     - serious
     - The project's own row function_mismatch converts 0.49 V above zero on 8 fixed-seed
       samples at ss_cold. The pedestal that centres the zero count comes with the
       controller's calibration.
     - Row function_mismatch; power_up_search in signoff/pending for the pedestal.
   * - 12
     - An instance written with m draws one mismatch value with one unit's σ, so the offset
       and slope budgets rested on wrong figures, and lw_bias was left out of the offset.
     - serious
     - Every group is written with m = mult = N. lw_ramp is a hand-written subcircuit of unit
       groups again, and its extracted netlist is simulated with drawn parallel units merged
       the same way (layout/merge_units.tcl).
     - benches/dev/slope_mismatch.sp and benches/dev/offset_mismatch.sp, 30 samples at tt with
       lw_bias in circuit (doc/performance.rst); tests/netlist.test.
   * - 13
     - The zero subtraction misses setup at ss_100C_1v60 with the 5 % derate, and the flow's
       default reader stops on the controller's functions.
     - serious
     - A fourth result cycle and one 11-bit subtraction whose borrow selects 0, with raw
       and ZERO held to two cycles into result, and the slang front end. The calibration's
       search arithmetic is bit-serial, so that no carry chain spans more than one bit.
     - Rows flow_setup, flow_hold and flow_violations (bench flow, stock flow on sky130hd
       at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate).
   * - 14
     - The prediction takes each comparator delay from a ramp at a different code, so a delay
       that scales with 1/slope does not cancel in ref − zero.
     - serious
     - The characterisation takes the comparator delay curve from conversions of the same
       channel deck at code 127, and the part that scales with 1/slope (the offset) from the
       code-0 ramp against code 127 at the zero level. The model adds offset/slope at the
       slope in use, so the zero and the reference take the same share. An ss_hot sample
       whose kept code read 0.78 % of gain error with the old delays reads 0.33 %.
     - tests/model.test (model-offset-*: a synthetic comparator of ±3 mV at codes 0, 64 and
       127, each count and the difference within 1), tests/channel.test (delay-point*);
       rows gain_error_mismatch and gain_error_mismatch_ends.
   * - 15
     - The channel runs' measurement code had no tests. Reversing the edge comparison,
       dropping the zero-overflow term of a search pair or disabling the done check each
       passed the suite.
     - serious
     - Known-answer cases for edges, ngspice logs, search pairs and settling, with missing
       and garbled inputs.
     - tests/channel.test, tests/spice.test, tests/count.test (too-slow-*, miss-*,
       search-zero-overflow*), tests/predict.test, tests/wave.test (settle-flat*). Each of the
       three breaks above was applied by hand and failed at least one of them.
   * - 16
     - A pedestal of 0 cycles skips a ramp release or latch clear placed in the pedestal
       phase.
     - serious
     - The ramp is released and the latch cleared on the last hold cycle.
     - Bench logic (row logic_bench): pedestals of 0, 1 and 127 with no edge on the
       reference, in Icarus and Verilator.
   * - 17
     - ZERO was defined twice, and taking the kept code's zero leaves every result 34 counts
       low.
     - serious
     - ZERO is the final zero conversion at the set pedestal.
     - Bench logic: ZERO after every calibration at 8 ± 1 where the pedestal is not
       clamped.
   * - 18
     - An offset below −16 mV asks for a negative pedestal.
     - minor
     - The pedestal clamps at 0 and ZERO is still converted. CAL_FAIL is set only at code 0
       or 127 or when the final ZERO reads 0, and the registers keep what the calibration
       found.
     - Bench logic: offsets of ±5σ (pedestals 59 and 9), −18 mV (pedestal 0, ZERO 6) and
       +60 mV (pedestal 127), and a comparator already high at the zero level (ZERO 0,
       cal_fail).
   * - 19
     - A 1 × 4 µm trim unit at 47 nA is in weak inversion, with a current σ near 7 %.
     - minor
     - Units of 0.42 × 10 µm. Over 240 single units at tt their current σ is 3.8 %, against
       4.6 % for 1 × 4 µm and a budget of 4.4 %.
     - benches/dev/unit_sigma.sp (dev_unit_sigma, 10 samples of 24 units of each size).
   * - 20
     - lw_slope's tail device has 2.7 mV of V_DS above vdsat at ss_cold.
     - minor
     - A 20 × 0.5 µm input pair and a 32 × 2 µm tail. The tail keeps 59 mV (ss_cold) to
       112 mV (ff_hot) above vdsat, and the loop keeps 85° to 99° of phase margin with the
       extracted ramp as its load.
     - benches/dev/slope_headroom.sp (dev_slope_headroom) at every corner; row
       ramp_stability.
   * - 21
     - At ss_hot about 2 % of channels reach code 127 with the slope σ of 1.09 %, and eight
       samples cannot show it.
     - minor
     - The ends were computed from the 30-sample σ, and the ramp capacitor was re-centred on
       the extracted slope (doc/performance.rst).
     - Trim bench at ss_hot and ff_cold on the extracted ramp; benches/dev/slope_mismatch.sp.
   * - 22
     - model_agreement was reported as met from the Tcl prediction.
     - minor
     - The Tcl prediction is retired. The convert bench compares the model's code for 0.25 V
       above zero with the transistors', both with the registers of the model's calibration.
     - Row model_agreement at every corner.
   * - 23
     - The noise bench started at 1 kHz, but ZERO is held from the calibration, so flicker
       below 1 kHz lands in every result.
     - minor
     - Both .noise sweeps of the noise bench start at 1 Hz. Flicker noise below 1 kHz adds
       about 26 µV rms at tt, and the estimate at ff_hot is 0.206 mV.
     - Row noise at every corner.
   * - 24
     - The power bench averaged over a typed-in window, the function bench started awake,
       an unknown bit from the co-simulation decoded as a valid word, and the prediction read
       OVF where the controller reads 0.
     - minor
     - The power bench averages from the trigger to done. The function bench starts asleep
       from its operating point and fails above 2 µA before the trigger. The counts come from
       the RTL controller on the model, which reads 0 without OVF when the comparator is
       already high. Each data bit, done and ovf of the co-simulation is measured alone and
       must read 0 or 1 (done above 0.9), or the run fails.
     - Rows active_power and function at tt; tests/model.test (model-past),
       tests/channel.test (outcome-*), tests/cosim.test (cosim-unknown: a test build that
       forces data bit 3 unknown fails the read).
   * - 25
     - A blanket asynchronous clock group leaves the Gray bus into the latch and the latched
       word into raw unconstrained.
     - minor
     - False paths only on the two synchroniser inputs. The Gray bus into the latch is held
       to one period and the latched word into raw to two (bounded at 0 on the hold side),
       and the bench prints the Gray bus's skew.
     - Bench flow (flow/constraint.sdc): rows flow_setup and flow_hold, figure
       gray_skew_ns.
   * - 26
     - function_mismatch adds about 32 CPU-minutes to CI.
     - minor
     - The netlists with m and mult, and the extracted ramp with merged units.
     - CI time in doc/performance.rst: 25 min 41 s on 8 cores and 140 CPU-minutes for
       .ci/run on a clean clone of commit 6407a73, with the model, the logic and the flow.
   * - 27
     - One pedestal shared by sixteen channels would let a +5σ channel pass count 1021.
     - minor
     - One pedestal for the bank, a ZERO a channel, and a 1088-cycle window with an
       11-bit counter, which hold the latest channel's top of span near 1045 for ±5σ offsets.
     - The bank's rows, not built yet (lw_bank and lw_bank_ctrl in signoff/pending).
   * - 28
     - Transients given only a 5 ns print step let ngspice step over every comparator edge,
       so each edge time sat on a fixed grid (0.9 LSB between two delay points at ss_cold).
     - serious
     - Every stretch where an edge can fall steps at 0.5 ns, through breakpoints around the
       meeting that the static curves or the model predict, and an edge outside its window
       fails the run. The trim, convert and function benches are rerun at 0.2 ns by
       ``make record-edge-step``.
     - tests/channel.test (grid-*, count-window-*, check-window-*, edge-step-*); every row
       rerun; doc/records/edge_step.rst.
   * - 29
     - Four delay points, the lowest inside the replica's settling, set the INL row (0.739
       LSB at ss_cold against 0.198 LSB with the delay held flat).
     - serious
     - Eight delay points at code 127 over 0.25 to 0.74 V, each from a ramp released 60 mV
       below its meeting. The characterisation prints how far the followed ramp lags its
       static curve after release (0.28 mV at 40 counts at tt, a steady lag that the delay
       takes up).
     - Row inl at every corner; tests/model.test (model-offset-*).
   * - 30
     - The INL sweep placed each transition at the midpoint of a 0.1 LSB grid, a ±0.05 LSB
       sawtooth.
     - minor
     - Each transition is placed by bisection to 0.01 LSB, seven rounds of one model run.
     - tests/inl.test (inl-ideal: an exactly linear converter reads below 0.02 LSB).
   * - 31
     - The hold step moves with level, and the reference was driven through 1 kΩ while the
       signal came through 5 kΩ.
     - minor
     - Zero level, reference and signal all come through 5 kΩ. The drawn lw_sample holds the
       bow of its hold step against level to 0.5 LSB.
     - Row hold_step of signoff/lulwilk.toml at ss_cold and ff_hot, on the drawn lw_sample.
   * - 32
     - The wake row read lw_bias's sink currents, not the followers' and comparator's own
       working currents.
     - minor
     - The wake deck meters the follower pair and the comparator in their own supplies.
     - Row wake_up at every corner.
   * - 33
     - The long records printed "10.740 uA asleep", an average over the register writes.
     - minor
     - Each co-simulated conversion prints the window of its VDDA average and says when it
       holds the register writes.
     - doc/records/linearity.rst, rerun on the drawn signal path.
   * - 34
     - The logic bench's channels all had identical linear followers, a flat delay and no
       offset, CAL_FAIL at code 127 was seen by one channel only, and benches/logic.tcl
       exited 0 with failures.
     - minor
     - Two channels with unequal curved followers, a delay that slopes with common mode and
       a 3 mV comparator offset, checked against their own equations; the second ends its
       calibration at code 127 with CAL_FAIL. The bench exits 1 on failures when run alone.
       A swapped follower inversion, a flat delay and a dropped offset/slope term, each
       applied by hand, failed 86, 34 and 34 checks.
     - Bench logic (channels curved and curved_top); make logic-test.
   * - 35
     - cmp shared clk's period with no asynchronous grouping, so the latch clear was timed
       against a phase that does not exist, and the Gray skew had no limit and took its
       earliest arrival from a max path.
     - minor
     - The latch clear is bounded to one period as the asynchronous crossing it is, with its
       hold side false, and the flow's report fails if any clk-to-cmp path is still timed
       against a phase. The skew runs from the earliest min-path to the latest max-path
       arrival.
     - Bench flow; row flow_gray_skew (0.708 ns at the slow corner against 1 ns).
   * - 36
     - A trigger that rose within two cycles of reset release was lost and MISSED stayed low.
     - minor
     - The trigger's edge detector runs from rst_n. A trigger seen while the controller is
       still in reset sets MISSED and starts nothing, one seen at or after its first edge
       out of reset is taken, and one held high through reset starts nothing.
     - Bench logic (triggers 1, 2, 3 and 5 cycles after release, held through reset, and
       with a calibration request held through reset).

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D-1
     - A calibration kept through a large temperature change misses the conversion and
       gain-error rows, and ZERO can read above 9.
     - minor
     - The documents say when to raise cal_req again, and that ZERO lands near 8.
     - None: documents only.
