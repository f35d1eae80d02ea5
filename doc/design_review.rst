Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic on the kit's model values, and the plan was
fixed for every finding. A second review of the plan and the specification added two cases
(R2-1 and R2-2). The table keeps each failing case, its severity, the fix, and the test or run
that covers it. A covering row that is not built yet is named by its key in signoff/pending.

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
     - Row wake_up at every corner (schematic ramp now; the extracted ramp waits on
       layout_lw_ramp); row function, which converts right after waking.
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
