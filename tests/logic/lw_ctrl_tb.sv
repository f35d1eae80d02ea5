// Controller testbench

`timescale 1ns / 1ps

module lw_ctrl_tb;

  localparam real PERIOD          = 4.0;
  localparam int  WAKE_CYCLES     = 375;
  localparam int  PEDESTAL_RESET  = 23;
  localparam int  RESULT_CYCLES   = 4;
  localparam int  CAL_SAMPLE      = 64;
  localparam int  ZERO_TARGET     = 8;
  localparam int  TARGET          = 900;
  localparam real CAL_LIMIT       = 80000.0;
  localparam real TOLERANCE       = 0.001;
  localparam int  MAX_CONVERSIONS = 24;

  // Trigger edge to done at the reset pedestal: wake, hold, pedestal, count and result
  localparam int  CONVERSION_CYCLES = WAKE_CYCLES + 2 + PEDESTAL_RESET + 1024 + RESULT_CYCLES;

  // Synthetic channels: levels in V, the slope at the ideal code in V/us
  localparam string CASES         = "tests/cases/model";
  localparam real   SIG_LEVEL     = 0.50;
  localparam real   ZERO_LEVEL    = 0.25;
  localparam real   REF_LEVEL     = 0.70;
  localparam real   RESET_LEVEL   = 0.23;
  localparam real   NOMINAL_SLOPE = 0.125;

  // Follower curves: the output at CURVE_CENTRE is CURVE_CENTRE + FOLLOWER_SHIFT, plus the signal
  // path's offset on the signal side, and the comparator delay is given at that output
  localparam real   FOLLOWER_SHIFT = 0.6;
  localparam real   CURVE_CENTRE   = 0.5;
  localparam real   DELAY_CENTRE   = CURVE_CENTRE + FOLLOWER_SHIFT;

  // The parameter files give ramp levels to 1 uV, which moves an edge late in the window by up to
  // 0.03 ns against the equations, so a word may take either count within 0.1 ns of a clock edge.
  localparam real EDGE_SPREAD = 0.1;
  localparam real NO_EDGE     = 1.0e9;

  // Stop a hung run by cycle count, about twice the nominal channel's run of 114,000 cycles
  localparam int RUN_CYCLES = 250000;

  localparam logic [1:0] SOURCE_SIG  = 2'd0;
  localparam logic [1:0] SOURCE_ZERO = 2'd1;
  localparam logic [1:0] SOURCE_REF  = 2'd2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trig;
  logic [1:0] sel;
  logic       cal_req;
  logic       cmp;
  logic       wr_trim;
  logic [6:0] trim_in;
  logic       wr_zero;
  logic [9:0] zero_in;
  logic       wr_pedestal;
  logic [6:0] pedestal_in;

  logic       pd;
  logic       s_sig;
  logic       s_zero;
  logic       s_ref;
  logic       ramp_rst;
  logic [6:0] trim;
  logic [6:0] pedestal;
  logic [9:0] result;
  logic [9:0] raw;
  logic [9:0] zero;
  logic       done;
  logic       busy;
  logic       ovf;
  logic       cal_done;
  logic       cal_fail;
  logic       missed;

  // The controller's comparator input: the hand-driven cmp, or the channel model's
  bit   use_channel;
  logic channel_cmp;
  logic dut_cmp;

  assign dut_cmp = use_channel ? channel_cmp : cmp;

  // The channel's name, ideal code, signal-path offset (V), comparator delay and ramp end (ns),
  // the followers' gains and curvatures (1/V), the delay's slope (ns/V) and the comparator's
  // offset (V)
  string channel_name;
  real   ideal;
  real   offset;
  real   delay;
  real   ramp_end;
  real   signal_gain;
  real   signal_curve;
  real   replica_gain;
  real   replica_curve;
  real   delay_slope;
  real   comparator_offset;

  real supply = 1.8;
  real vsig   = SIG_LEVEL;

  int  passed;
  int  failed;
  int  unknowns;
  int  looks;
  int  watched_cycles;
  int  overlaps;
  bit  watching;
  real trigger_edge;
  real switch_open;
  real ramp_release;
  real count_start;
  real done_rise;

  always #(PERIOD / 2) clk = ~clk;

  // Stop a hung run with its summary, so that it fails
  initial begin
    repeat (RUN_CYCLES) @(posedge clk);
    failed++;
    $display("  FAIL  the run did not end within %0d cycles", RUN_CYCLES);
    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "the run did not end within %0d cycles", RUN_CYCLES);
  end

  lw_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .trig       (trig),
    .sel        (sel),
    .cal_req    (cal_req),
    .cmp        (dut_cmp),
    .wr_trim    (wr_trim),
    .trim_in    (trim_in),
    .wr_zero    (wr_zero),
    .zero_in    (zero_in),
    .wr_pedestal(wr_pedestal),
    .pedestal_in(pedestal_in),
    .pd         (pd),
    .s_sig      (s_sig),
    .s_zero     (s_zero),
    .s_ref      (s_ref),
    .ramp_rst   (ramp_rst),
    .trim       (trim),
    .pedestal   (pedestal),
    .result     (result),
    .raw        (raw),
    .zero       (zero),
    .done       (done),
    .busy       (busy),
    .ovf        (ovf),
    .cal_done   (cal_done),
    .cal_fail   (cal_fail),
    .missed     (missed)
  );

  // Synthetic channel, from the parameter file that +lw_parameters names
  lw_channel_model channel (
    .vdda    (supply),
    .vddd    (supply),
    .vss     (0.0),
    .vsig    (vsig),
    .vzero   (ZERO_LEVEL),
    .vref    (REF_LEVEL),
    .vrst    (RESET_LEVEL),
    .pd      (pd),
    .s_sig   (s_sig),
    .s_zero  (s_zero),
    .s_ref   (s_ref),
    .ramp_rst(ramp_rst),
    .t0      (trim[0]),
    .t1      (trim[1]),
    .t2      (trim[2]),
    .t3      (trim[3]),
    .t4      (trim[4]),
    .t5      (trim[5]),
    .t6      (trim[6]),
    .cmp     (channel_cmp)
  );

  // Record output edges
  always @(negedge s_sig or negedge s_zero or negedge s_ref) switch_open = $realtime;
  always @(posedge done) done_rise = $realtime;

  // Watch for unknown outputs
  // The reduction XOR of the outputs is unknown as soon as one bit is, and costs far less at
  // every clock edge than the bit-by-bit test.
  always @(clk or pd or s_sig or s_zero or s_ref or ramp_rst or trim or pedestal or result or
           raw or zero or done or busy or ovf or cal_done or cal_fail or missed) begin
    if (watching) begin
      looks++;
      if ((^outputs()) === 1'bx) begin
        unknowns++;
      end
    end
  end

  always @(posedge clk) begin
    if (watching) begin
      watched_cycles++;
    end
  end

  // Watch the switches against the ramp reset
  // Outputs move on rising edges, so a look at every falling edge covers every cycle.
  always @(negedge clk) begin
    if (watching && ((s_sig || s_zero || s_ref) && (!ramp_rst || pd))) begin
      overlaps++;
    end
    if (watching && (int'(s_sig) + int'(s_zero) + int'(s_ref) > 1)) begin
      overlaps++;
    end
  end

  // Record each conversion of a calibration
  // Every event has its own counter, so that the order of processes woken by one clock edge
  // does not matter. Index k of each array belongs to conversion k.
  bit         recording;
  int         cal_starts;
  int         wakes;
  int         sleeps;
  int         done_rises;
  int         closes;
  int         opens;
  int         releases;
  int         resets;
  int         trim_moves;
  real        last_trim_move;
  real        cal_start;
  real        cal_end;
  logic [1:0] conv_source   [MAX_CONVERSIONS];
  real        conv_close    [MAX_CONVERSIONS];
  real        conv_open     [MAX_CONVERSIONS];
  real        conv_release  [MAX_CONVERSIONS];
  real        conv_reset    [MAX_CONVERSIONS];
  logic [6:0] conv_trim     [MAX_CONVERSIONS];
  logic [6:0] conv_trim_open[MAX_CONVERSIONS];
  real        conv_crossing [MAX_CONVERSIONS];
  real        conv_trim_lead[MAX_CONVERSIONS];

  // The last checked calibration's search code and the distances of code and code + 1 from 900
  int         search_code;
  int         search_miss;
  int         search_next_miss;
  int         kept_zero;
  logic [9:0] conv_raw      [MAX_CONVERSIONS];
  logic       conv_ovf      [MAX_CONVERSIONS];

  always @(posedge busy) begin
    if (recording) begin
      cal_start      = $realtime;
      last_trim_move = $realtime;
      cal_starts++;
    end
  end

  always @(trim) begin
    if (recording) begin
      last_trim_move = $realtime;
    end
  end

  always @(negedge busy) begin
    if (recording) begin
      cal_end = $realtime;
    end
  end

  always @(negedge pd) begin
    if (recording) begin
      wakes++;
    end
  end

  always @(posedge pd) begin
    if (recording) begin
      sleeps++;
    end
  end

  always @(posedge done) begin
    if (recording) begin
      done_rises++;
    end
  end

  always @(posedge s_sig or posedge s_zero or posedge s_ref) begin
    if (recording && closes < MAX_CONVERSIONS) begin
      conv_close[closes]  = $realtime;
      conv_source[closes] = s_zero ? SOURCE_ZERO : (s_ref ? SOURCE_REF : SOURCE_SIG);
      closes++;
    end
  end

  always @(negedge s_sig or negedge s_zero or negedge s_ref) begin
    if (recording && opens < MAX_CONVERSIONS) begin
      conv_open[opens]      = $realtime;
      conv_trim_open[opens] = trim;
      opens++;
    end
  end

  always @(negedge ramp_rst) begin
    if (recording && releases < MAX_CONVERSIONS) begin
      conv_release[releases]   = $realtime;
      conv_trim[releases]      = trim;
      conv_trim_lead[releases] = $realtime - last_trim_move;
      releases++;
    end
  end

  // raw was loaded two cycles before the ramp is reset again, and nothing loads it at that edge
  always @(posedge ramp_rst) begin
    if (recording && resets < releases) begin
      conv_reset[resets]    = $realtime;
      conv_raw[resets]      = raw;
      conv_ovf[resets]      = ovf;
      conv_crossing[resets] = crossing_after(level_of(conv_source[resets]), conv_trim[resets]);
      resets++;
    end
  end

  // The trim holds from the switch opening until the ramp is reset
  always @(negedge clk) begin
    if (recording && !ramp_rst && releases > 0 && trim !== conv_trim[releases-1]) begin
      trim_moves++;
    end
  end

  task automatic note(input string what);
    $display("case: %s", what);
    $fflush();
  endtask

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      $display("  pass  %s", what);
    end else begin
      failed++;
      $display("  FAIL  %s (at %0.3f ns)", what, $realtime);
    end
    $fflush();
  endtask

  task automatic info(input string what);
    $display("  info  %s", what);
    $fflush();
  endtask

  function automatic logic [63:0] outputs();
    return {9'd0, pd, s_sig, s_zero, s_ref, ramp_rst, trim, pedestal, result, raw, zero, done,
            busy, ovf, cal_done, cal_fail, missed};
  endfunction

  // Test every bit by hand
  // Icarus 13 can report a known concatenation wider than 32 bits as unknown in $isunknown.
  function automatic bit all_known(input logic [63:0] value);
    for (int i = 0; i < 64; i++) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        return 1'b0;
      end
    end
    return 1'b1;
  endfunction

  function automatic bit near(input real value, input real expected);
    return (value > expected - TOLERANCE) && (value < expected + TOLERANCE);
  endfunction

  function automatic int clamp_pedestal(input int zero_count);
    int value;
    value = zero_count - ZERO_TARGET;
    return (value < 0) ? 0 : ((value > 127) ? 127 : value);
  endfunction

  // Count of an edge crossing ns after the ramp's release, pedestal cycles before the count
  // A crossing before the count (or before the release) reads 0, and one after the window
  // reads 1023 with ovf.
  function automatic int count_of(input real crossing, input int pedestal_cycles);
    real since;
    since = crossing - pedestal_cycles * PERIOD;
    if (since < 0.0) begin
      return 0;
    end
    if (since >= 1024 * PERIOD) begin
      return -1;
    end
    return $rtoi($floor(since / PERIOD));
  endfunction

  // Whether a conversion's word matches its crossing, either side of a clock edge it sits on
  function automatic bit count_matches(input real crossing, input int pedestal_cycles,
                                       input logic [9:0] value, input logic value_ovf);
    int early;
    int late;
    bit matched;
    early = count_of(crossing - EDGE_SPREAD, pedestal_cycles);
    late  = count_of(crossing + EDGE_SPREAD, pedestal_cycles);
    matched = 1'b0;
    if (early < 0) begin
      matched = value_ovf && value == 10'd1023;
    end else begin
      matched = !value_ovf && value == 10'(early);
    end
    if (late < 0) begin
      matched = matched || (value_ovf && value == 10'd1023);
    end else begin
      matched = matched || (!value_ovf && value == 10'(late));
    end
    return matched;
  endfunction

  // A pair's distance from 900; an overflow in either conversion is farthest
  function automatic int pair_miss(input int zero_count, input bit zero_ovf, input int ref_count,
                                   input bit ref_ovf);
    int distance;
    if (zero_ovf || ref_ovf) begin
      return 4096;
    end
    distance = ref_count - zero_count - TARGET;
    return (distance < 0) ? -distance : distance;
  endfunction

  function automatic bit pair_slow(input int zero_count, input bit zero_ovf, input int ref_count,
                                   input bit ref_ovf);
    return zero_ovf || ref_ovf || (ref_count - zero_count > TARGET);
  endfunction

  task automatic idle_inputs();
    trig        = 1'b0;
    sel         = SOURCE_SIG;
    cal_req     = 1'b0;
    cmp         = 1'b0;
    wr_trim     = 1'b0;
    trim_in     = '0;
    wr_zero     = 1'b0;
    zero_in     = '0;
    wr_pedestal = 1'b0;
    pedestal_in = '0;
  endtask

  task automatic reset_release();
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  task automatic write_trim(input logic [6:0] value);
    @(negedge clk);
    trim_in = value;
    wr_trim = 1'b1;
    @(negedge clk);
    wr_trim = 1'b0;
  endtask

  task automatic write_zero(input logic [9:0] value);
    @(negedge clk);
    zero_in = value;
    wr_zero = 1'b1;
    @(negedge clk);
    wr_zero = 1'b0;
  endtask

  task automatic write_pedestal(input logic [6:0] value);
    @(negedge clk);
    pedestal_in = value;
    wr_pedestal = 1'b1;
    @(negedge clk);
    wr_pedestal = 1'b0;
  endtask

  // Trigger a conversion and return at the ramp's release, with the count's first edge known
  task automatic start(input logic [1:0] source);
    @(negedge clk);
    trig = 1'b1;
    sel  = source;
    @(posedge clk);
    trigger_edge = $realtime;
    @(negedge clk);
    trig = 1'b0;
    sel  = SOURCE_SIG;
    @(negedge ramp_rst);
    ramp_release = $realtime;
    count_start  = ramp_release + pedestal * PERIOD;
  endtask

  task automatic cmp_rise_at(input real when);
    if (when > $realtime) begin
      #(when - $realtime);
    end
    cmp = 1'b1;
  endtask

  task automatic finish_conversion();
    @(posedge done);
    @(negedge clk);
    cmp = 1'b0;
  endtask

  task automatic convert_edge(input int cycle, input real offset, input logic [9:0] expected_raw,
                              input logic [9:0] expected_result, input bit expected_ovf);
    start(SOURCE_SIG);
    cmp_rise_at(count_start + cycle * PERIOD + offset);
    finish_conversion();
    check(raw == expected_raw && result == expected_result && ovf == expected_ovf,
          $sformatf("edge at count %0d + %0.1f ns gives raw %0d result %0d ovf %0d (got %0d %0d %0d)",
                    cycle, offset, expected_raw, expected_result, expected_ovf, raw, result, ovf));
  endtask

  // Release reset with a trigger that rises some cycles later, or that is held through reset at 0
  // rst_n rises at a falling clock edge, so a trigger raised n cycles later is first seen at the
  // (n + 1)th rising edge after it, and the controller leaves reset at the second.
  task automatic release_with_trigger(input int cycles, input bit calibration);
    @(negedge clk);
    trig    = (cycles == 0);
    cal_req = calibration;
    rst_n   = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    if (cycles > 0) begin
      repeat (cycles) @(negedge clk);
      trig = 1'b1;
      @(posedge clk);
      trigger_edge = $realtime;
      @(negedge clk);
      trig = 1'b0;
    end
  endtask

  // Finish a conversion that a trigger started, with an edge at count 517
  task automatic expect_taken(input string label);
    check(busy && !missed, $sformatf("%s: conversion started, missed low", label));
    @(negedge ramp_rst);
    ramp_release = $realtime;
    count_start  = ramp_release + pedestal * PERIOD;
    cmp_rise_at(count_start + 517 * PERIOD + 1.0);
    finish_conversion();
    check(raw == 10'd517 && result == 10'(517 - int'(zero)) && !ovf && !missed &&
          near(done_rise, trigger_edge + CONVERSION_CYCLES * PERIOD),
          $sformatf("%s: raw 517, done %0d cycles after the trigger edge (got raw %0d ovf %0d)",
                    label, CONVERSION_CYCLES, raw, ovf));
  endtask

  // ---------------------------------------------------------------------------------------------
  // Channel and calibration checks

  // Take the channel named by +channel, and its figures from the index beside its parameter file
  task automatic read_channel();
    string path;
    string index;
    string line;
    string name;
    int    file;
    int    lines;
    bit    found;
    real   values[10];
    if (!$value$plusargs("channel=%s", channel_name)) begin
      $fatal(1, "no channel: run with +channel=NAME +lw_parameters=%s/NAME.params", CASES);
    end
    if (!$value$plusargs("lw_parameters=%s", path) ||
        path != {CASES, "/", channel_name, ".params"}) begin
      $fatal(1, "+lw_parameters must name %s/%s.params", CASES, channel_name);
    end

    index = {CASES, "/channels.txt"};
    file = $fopen(index, "r");
    if (file == 0) begin
      $fatal(1, "cannot open the channel index %s", index);
    end
    lines = 0;
    found = 1'b0;
    while ($fgets(line, file) > 0) begin
      lines++;
      if (line.len() > 1 && line[0] != "#") begin
        if ($sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f", name, values[0], values[1],
                    values[2], values[3], values[4], values[5], values[6], values[7], values[8],
                    values[9]) != 11) begin
          $fatal(1, "%s: line %0d is not a channel: %s", index, lines, line);
        end
        if (name == channel_name) begin
          ideal             = values[0];
          offset            = values[1];
          delay             = values[2] * 1e9;
          ramp_end          = values[3] * 1e9;
          signal_gain       = values[4];
          signal_curve      = values[5];
          replica_gain      = values[6];
          replica_curve     = values[7];
          delay_slope       = values[8] * 1e9;
          comparator_offset = values[9];
          found             = 1'b1;
        end
      end
    end
    $fclose(file);
    if (!found) begin
      $fatal(1, "%s lacks the channel %s", index, channel_name);
    end
    info($sformatf("channel %s: ideal code %0.3f, offset %0.2f mV, delay %0.2f ns, ramp %0.0f ns",
                   channel_name, ideal, offset * 1000.0, delay, ramp_end));
    if (signal_gain <= 0.0 || replica_gain <= 0.0) begin
      $fatal(1, "%s: the follower gains of %s must be positive", index, channel_name);
    end
    info($sformatf({"followers: signal gain %0.4f curve %0.4f/V, replica gain %0.4f curve ",
                    "%0.4f/V; delay slope %0.2f ns/V, comparator offset %0.2f mV"},
                   signal_gain, signal_curve, replica_gain, replica_curve, delay_slope,
                   comparator_offset * 1000.0));
  endtask

  function automatic real level_of(input logic [1:0] source);
    return (source == SOURCE_ZERO) ? ZERO_LEVEL : ((source == SOURCE_REF) ? REF_LEVEL : SIG_LEVEL);
  endfunction

  // Ramp slope in V/us at a code, as the generator writes it
  function automatic real slope(input logic [6:0] code);
    return NOMINAL_SLOPE * (0.7 + 0.6 * real'(code) / 127.0) / (0.7 + 0.6 * ideal / 127.0);
  endfunction

  // Signal follower's output for a held level
  function automatic real signal_output(input real level);
    real u;
    u = level - CURVE_CENTRE;
    return DELAY_CENTRE + offset + signal_gain * u + signal_curve * u * u;
  endfunction

  // Ramp level at which the replica follower gives an output, the root of its quadratic
  function automatic real replica_input(input real output_level);
    real above;
    above = output_level - DELAY_CENTRE;
    return CURVE_CENTRE + 2.0 * above /
           (replica_gain + $sqrt(replica_gain * replica_gain + 4.0 * replica_curve * above));
  endfunction

  function automatic real replica_slope(input real level);
    return replica_gain + 2.0 * replica_curve * (level - CURVE_CENTRE);
  endfunction

  // ns from the release to the edge for a held level at a code, -1 when already high
  // The comparator trips where the followed ramp meets the followed level, after the delay at that
  // common mode and the offset's share, which is the offset over the followed ramp's slope. A level
  // that the ramp reaches only past its end gives no edge.
  function automatic real crossing_after(input real level, input logic [6:0] code);
    real common;
    real trip;
    real reach;
    real ramp_slope;
    common = signal_output(level);
    trip   = replica_input(common);
    if (trip <= RESET_LEVEL) begin
      return -1.0;
    end
    ramp_slope = slope(code) / 1000.0;
    reach = (trip - RESET_LEVEL) / ramp_slope;
    if (reach > ramp_end) begin
      return NO_EDGE;
    end
    return reach + delay + delay_slope * (common - DELAY_CENTRE) +
           comparator_offset / (replica_slope(trip) * ramp_slope);
  endfunction

  // The count a level reads at a code without pedestal, -1 for an overflow
  function automatic int channel_count(input real level, input logic [6:0] code);
    return count_of(crossing_after(level, code), 0);
  endfunction

  // The smallest distance from 900 over every code, on the channel's own counts
  function automatic int best_miss();
    int best;
    int zero_count;
    int ref_count;
    int distance;
    best = 4096;
    for (int code = 0; code < 128; code++) begin
      zero_count = channel_count(ZERO_LEVEL, 7'(code));
      ref_count  = channel_count(REF_LEVEL, 7'(code));
      distance   = pair_miss(zero_count, zero_count < 0, ref_count, ref_count < 0);
      if (distance < best) begin
        best = distance;
      end
    end
    return best;
  endfunction

  task automatic recording_clear();
    cal_starts = 0;
    wakes      = 0;
    sleeps     = 0;
    done_rises = 0;
    closes     = 0;
    opens      = 0;
    releases   = 0;
    resets     = 0;
    trim_moves = 0;
    last_trim_move = 0.0;
    cal_start  = 0.0;
    cal_end    = 0.0;
  endtask

  // Request a calibration while asleep and return once it is over
  task automatic calibrate();
    recording_clear();
    recording = 1'b1;
    @(negedge clk);
    cal_req = 1'b1;
    @(posedge busy);
    #(PERIOD * 3);
    check(!cal_done && !cal_fail && !done,
          "cal_done, cal_fail and done low once the calibration runs");
    @(negedge busy);
    @(negedge clk);
    cal_req   = 1'b0;
    recording = 1'b0;
  endtask

  // Check a recorded calibration against the search, replayed on its own conversions
  // Returns the kept code and the count of conversions.
  task automatic check_calibration(input string label, output int kept, output int conversions);
    int  code;
    int  trial;
    int  index;
    int  pedestal_cycles;
    int  last;
    bit  tried     [129];
    int  miss      [129];
    int  zero_count[129];
    bit  pairs_ok;
    bit  timing_ok;
    bit  counts_ok;
    bit  sources_ok;
    bit  expected_fail;
    int  length;
    int  best;
    real lead;

    conversions = resets;
    last        = resets - 1;
    length      = $rtoi((cal_end - cal_start) / PERIOD + 0.5);
    info($sformatf("%s: %0d conversions in %0d cycles (%0.2f us)", label, conversions, length,
                   (cal_end - cal_start) / 1000.0));

    check(cal_starts == 1 && wakes == 1 && sleeps == 1,
          $sformatf("%s: one wake, awake through the calibration (%0d starts %0d wakes %0d sleeps)",
                    label, cal_starts, wakes, sleeps));
    check(closes == conversions && opens == conversions && releases == conversions &&
          (conversions == 15 || conversions == 17),
          $sformatf("%s: 15 or 17 conversions, each sampled once (%0d %0d %0d %0d)", label,
                    closes, opens, releases, resets));
    check(cal_end - cal_start < CAL_LIMIT,
          $sformatf("%s: calibration under 80 us (%0d cycles)", label, length));
    check(done_rises == 0, $sformatf("%s: done stays low through the calibration", label));
    check(trim_moves == 0, $sformatf("%s: trim steady from each switch opening to the ramp reset",
                                     label));
    lead = conv_trim_lead[0];
    for (int k = 1; k < conversions; k++) begin
      if (conv_trim_lead[k] < lead) begin
        lead = conv_trim_lead[k];
      end
    end
    check(lead >= 40 * PERIOD,
          $sformatf("%s: trim set at least 40 cycles before each release (%0d)", label,
                    $rtoi(lead / PERIOD + 0.5)));

    // Timing of every conversion
    timing_ok = near(conv_close[0], cal_start + WAKE_CYCLES * PERIOD);
    for (int k = 0; k < conversions; k++) begin
      pedestal_cycles = (k == last) ? int'(pedestal) : 0;
      timing_ok = timing_ok && near(conv_open[k] - conv_close[k], CAL_SAMPLE * PERIOD);
      timing_ok = timing_ok && near(conv_release[k] - conv_open[k], 2 * PERIOD);
      timing_ok = timing_ok && near(conv_reset[k] - conv_release[k],
                                    (pedestal_cycles + 1024 + RESULT_CYCLES) * PERIOD);
      if (k < last) begin
        timing_ok = timing_ok && near(conv_close[k+1], conv_reset[k]);
      end
    end
    timing_ok = timing_ok && near(cal_end, conv_reset[last]);
    check(timing_ok,
          $sformatf("%s: wake %0d cycles, then 64 sample, 2 hold, pedestal, 1024 count, 4 result",
                    label, WAKE_CYCLES));

    // Every word against the channel's crossing
    counts_ok = 1'b1;
    for (int k = 0; k < conversions; k++) begin
      pedestal_cycles = (k == last) ? int'(pedestal) : 0;
      if (!count_matches(conv_crossing[k], pedestal_cycles, conv_raw[k], conv_ovf[k])) begin
        counts_ok = 1'b0;
        info($sformatf("conversion %0d: crossing %0.3f ns, pedestal %0d, got raw %0d ovf %0d", k,
                       conv_crossing[k], pedestal_cycles, conv_raw[k], conv_ovf[k]));
      end
    end
    check(counts_ok,
          $sformatf("%s: every conversion reads the count of its comparator edge", label));

    // Replay the search
    for (int c = 0; c < 129; c++) begin
      tried[c] = 1'b0;
      miss[c]  = 4096;
    end
    code       = 0;
    index      = 0;
    pairs_ok   = 1'b1;
    sources_ok = 1'b1;
    for (int bit_value = 64; bit_value >= 1; bit_value /= 2) begin
      trial = code | bit_value;
      if (index + 1 <= last) begin
        pairs_ok   = pairs_ok && conv_trim[index] == 7'(trial) && conv_trim[index+1] == 7'(trial) &&
                     conv_trim_open[index] == 7'(trial) && conv_trim_open[index+1] == 7'(trial);
        sources_ok = sources_ok && conv_source[index] == SOURCE_ZERO &&
                     conv_source[index+1] == SOURCE_REF;
        tried[trial]      = 1'b1;
        zero_count[trial] = int'(conv_raw[index]);
        miss[trial]       = pair_miss(int'(conv_raw[index]), conv_ovf[index],
                                      int'(conv_raw[index+1]), conv_ovf[index+1]);
        if (pair_slow(int'(conv_raw[index]), conv_ovf[index], int'(conv_raw[index+1]),
                      conv_ovf[index+1])) begin
          code = trial;
        end
      end
      index += 2;
    end
    check(pairs_ok && sources_ok,
          $sformatf("%s: zero then reference at the same trial code in every search pair", label));

    if (!tried[code]) begin
      check(code == 0 && conversions == 17 && conv_trim[14] == 7'd0 && conv_trim[15] == 7'd0 &&
            conv_source[14] == SOURCE_ZERO && conv_source[15] == SOURCE_REF,
            $sformatf("%s: the untried code %0d converted as one more pair", label, code));
      tried[code]      = 1'b1;
      zero_count[code] = int'(conv_raw[14]);
      miss[code]       = pair_miss(int'(conv_raw[14]), conv_ovf[14], int'(conv_raw[15]),
                                   conv_ovf[15]);
      index += 2;
    end else begin
      check(conversions == 15, $sformatf("%s: no more pairs when code %0d and code + 1 were tried",
                                         label, code));
    end
    check(code == 127 || tried[code + 1],
          $sformatf("%s: code and code + 1 both converted after the search", label));

    kept = code;
    if (code < 127 && tried[code + 1] && miss[code + 1] < miss[code]) begin
      kept = code + 1;
    end
    search_code = code;
    search_miss = miss[code];
    search_next_miss = (code < 127) ? miss[code + 1] : 4096;
    kept_zero        = zero_count[kept];
    info($sformatf("%s: search code %0d, kept %0d (miss %0d against %0d), pedestal %0d, ZERO %0d",
                   label, code, kept, miss[kept],
                   miss[(kept == code && code < 127) ? code + 1 : code], pedestal, zero));

    check(trim == 7'(kept) && conv_trim[last] == 7'(kept),
          $sformatf("%s: trim holds the nearer code %0d (got %0d)", label, kept, trim));
    best = best_miss();
    check(miss[kept] <= best + 1,
          $sformatf("%s: kept code within a count of the best over all codes (%0d against %0d)",
                    label, miss[kept], best));
    check(int'(pedestal) == clamp_pedestal(int'(zero_count[kept])),
          $sformatf("%s: pedestal = kept zero count %0d - 8, clamped (got %0d)", label,
                    zero_count[kept], pedestal));
    check(index == last && conv_source[last] == SOURCE_ZERO && zero == conv_raw[last],
          $sformatf("%s: ZERO is the final zero conversion at the kept code and pedestal", label));
    expected_fail = (kept == 0) || (kept == 127) || (zero == 10'd0);
    check(cal_done && cal_fail == expected_fail && pd && !busy,
          $sformatf("%s: cal_done high, cal_fail %0d, asleep after the calibration", label,
                    expected_fail));
  endtask

  // ---------------------------------------------------------------------------------------------

  int  kept;
  int  conversions;
  logic [6:0] held_trim;
  logic [6:0] held_pedestal;
  logic [9:0] held_zero;
  int  nominal_kept;
  int  nominal_pedestal;
  int  nominal_zero;
  int  nominal_conversions;

  // ---------------------------------------------------------------------------------------------
  // The nominal channel, and the controller on a hand-driven comparator

  task automatic nominal_cases();
    nominal_kept        = kept;
    nominal_conversions = conversions;
    nominal_pedestal    = int'(pedestal);
    nominal_zero        = int'(zero);
    check(zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
          $sformatf("ZERO after calibration at 8 +- 1 (got %0d)", zero));

    // The zero edge at code 64 comes 10 + 20 mV / (0.125 V/us) = 170 ns after the release.
    check(kept == 64 && pedestal == 7'd34 && zero == 10'd8,
          $sformatf("nominal channel: code 64, pedestal 42 - 8 = 34, ZERO 8 (got %0d, %0d, %0d)",
                    kept, pedestal, zero));

    // Drive the comparator by hand unless a case says otherwise
    use_channel = 1'b0;

    // Register writes
    note("register writes while asleep");
    write_trim(7'd75);
    write_zero(10'd17);
    write_pedestal(7'd23);
    check(trim == 7'd75, "trim written");
    check(zero == 10'd17, "zero written");
    check(pedestal == 7'd23, "pedestal written");
    check(!missed && pd && !busy, "writes while asleep set nothing else");
    check(cal_done && !cal_fail, "writes leave the calibration flags");

    // Signal conversion and its timing
    note("signal conversion with an edge at count 517");
    start(SOURCE_SIG);
    check(near(switch_open, trigger_edge + WAKE_CYCLES * PERIOD),
          $sformatf("sample switch opens %0d cycles after the trigger edge", WAKE_CYCLES));
    check(near(ramp_release, trigger_edge + (WAKE_CYCLES + 2) * PERIOD),
          "ramp released 2 cycles after the switch opens");
    #(PERIOD / 2);
    check(!dut.latch_clear && dut.gray == 10'd0, "latch armed with the ramp's release");
    #(count_start - $realtime - PERIOD / 2);
    check(!dut.latch_clear && dut.gray == 10'd0, "counter still 0 in the last pedestal cycle");
    #(PERIOD);
    check(dut.gray == 10'd0, "counter reads 0 in the count's first cycle");
    #(PERIOD * 517);
    check(dut.gray == 10'(517 ^ (517 >> 1)), "counter reads Gray 517 in cycle 517");
    cmp = 1'b1;
    finish_conversion();
    check(raw == 10'd517 && result == 10'd500 && !ovf,
          $sformatf("raw 517 result 500 without ovf (got %0d %0d %0d)", raw, result, ovf));
    check(near(done_rise, count_start + (1024 + RESULT_CYCLES) * PERIOD),
          "done rises 4 cycles after the window closes");
    check(near(done_rise, trigger_edge + CONVERSION_CYCLES * PERIOD),
          "done rises 1428 cycles after the trigger edge at pedestal 23");
    check(pd && ramp_rst && !busy && done, "asleep with done held after the conversion");
    check(cal_done && !cal_fail, "a conversion leaves the calibration flags");

    // Edges across the window
    note("edges across the count window");
    convert_edge(0, 0.5, 10'd0, 10'd0, 1'b0);
    convert_edge(1, 2.0, 10'd1, 10'd0, 1'b0);
    convert_edge(-1, 1.0, 10'd0, 10'd0, 1'b0);
    convert_edge(18, 3.9, 10'd18, 10'd1, 1'b0);
    convert_edge(511, 2.0, 10'd511, 10'd494, 1'b0);
    convert_edge(512, 2.0, 10'd512, 10'd495, 1'b0);
    convert_edge(682, 2.0, 10'd682, 10'd665, 1'b0);
    convert_edge(1022, 2.0, 10'd1022, 10'd1005, 1'b0);
    convert_edge(1023, 3.5, 10'd1023, 10'd1006, 1'b0);
    convert_edge(1024, 0.5, 10'd1023, 10'd1006, 1'b1);

    // Zero subtraction
    note("zero subtraction floors at 0");
    write_zero(10'd600);
    convert_edge(300, 2.0, 10'd300, 10'd0, 1'b0);
    write_zero(10'd300);
    convert_edge(300, 2.0, 10'd300, 10'd0, 1'b0);
    convert_edge(301, 2.0, 10'd301, 10'd1, 1'b0);
    write_zero(10'd17);

    // Overflow
    note("no comparator edge");
    start(SOURCE_SIG);
    finish_conversion();
    check(ovf && raw == 10'd1023 && result == 10'd1006,
          $sformatf("ovf with raw 1023 (got ovf %0d raw %0d)", ovf, raw));

    // Comparator high at the start
    note("comparator already high when counting starts");
    start(SOURCE_SIG);
    cmp_rise_at(count_start - 10 * PERIOD);
    finish_conversion();
    check(raw == 10'd0 && result == 10'd0 && !ovf,
          $sformatf("rise in the pedestal gives raw 0 without ovf (got %0d ovf %0d)", raw, ovf));
    @(negedge clk);
    cmp = 1'b1;
    start(SOURCE_SIG);
    finish_conversion();
    check(raw == 10'd0 && !ovf,
          $sformatf("high since before the trigger gives raw 0 without ovf (got %0d ovf %0d)",
                    raw, ovf));
    start(SOURCE_SIG);
    cmp_rise_at(count_start - 20 * PERIOD);
    #(30 * PERIOD);
    cmp = 1'b0;
    #(170 * PERIOD);
    cmp = 1'b1;
    finish_conversion();
    check(raw == 10'd0 && !ovf,
          $sformatf("high at the start wins over a later edge (got %0d ovf %0d)", raw, ovf));

    // An edge in the pedestal that is gone when the count starts
    note("comparator edge during the pedestal phase");
    start(SOURCE_SIG);
    cmp_rise_at(count_start - 15 * PERIOD + 1.0);
    #(5 * PERIOD);
    cmp = 1'b0;
    #(count_start - $realtime + 3 * PERIOD);
    check(dut.hit && dut.hit_gray == 10'd0 && !dut.started_high,
          "an edge in the pedestal is latched as Gray 0, the comparator low at the count's start");
    #(400 * PERIOD);
    cmp = 1'b1;
    finish_conversion();
    check(raw == 10'd0 && result == 10'd0 && !ovf,
          $sformatf("an edge in the pedestal gives raw 0 without ovf (got %0d ovf %0d)", raw, ovf));

    // Input selection and break before make
    note("break before make for each input");
    start(SOURCE_ZERO);
    check(near(ramp_release - switch_open, 2 * PERIOD),
          "zero switch opens 2 cycles before release");
    finish_conversion();
    start(SOURCE_REF);
    check(near(ramp_release - switch_open, 2 * PERIOD), "ref switch opens 2 cycles before release");
    finish_conversion();
    fork
      begin
        start(SOURCE_SIG);
        finish_conversion();
      end
      begin
        @(posedge busy);
        #(10 * PERIOD);
        check(s_sig && !s_zero && !s_ref, "signal conversion closes s_sig alone");
      end
    join
    fork
      begin
        start(SOURCE_ZERO);
        finish_conversion();
      end
      begin
        @(posedge busy);
        #(10 * PERIOD);
        check(!s_sig && s_zero && !s_ref, "zero conversion closes s_zero alone");
      end
    join
    fork
      begin
        start(SOURCE_REF);
        finish_conversion();
      end
      begin
        @(posedge busy);
        #(10 * PERIOD);
        check(!s_sig && !s_zero && s_ref, "ref conversion closes s_ref alone");
      end
    join
    check(overlaps == 0,
          $sformatf("no switch closed while the ramp runs or asleep, none together (%0d seen)",
                    overlaps));

    // Pedestal register across its range, with no edge on the reference
    // A stale edge left in the latch would read as a count, so each of these conversions follows
    // one with an early edge.
    note("pedestals of 0, 1 and 127 with no edge on the reference");
    for (int i = 0; i < 3; i++) begin
      int value;
      value = (i == 0) ? 0 : ((i == 1) ? 1 : 127);
      write_pedestal(7'(value));
      check(pedestal == 7'(value) && !missed, $sformatf("pedestal %0d written", value));
      start(SOURCE_ZERO);
      cmp_rise_at(count_start + 5 * PERIOD + 1.0);
      finish_conversion();
      check(raw == 10'd5 && !ovf, $sformatf("pedestal %0d: an edge at count 5 reads 5 (got %0d)",
                                            value, raw));
      start(SOURCE_REF);
      check(near(ramp_release, trigger_edge + (WAKE_CYCLES + 2) * PERIOD),
            $sformatf("pedestal %0d: ramp released 2 cycles after the switch opens", value));
      #(PERIOD / 2);
      check(!dut.latch_clear && !dut.hit,
            $sformatf("pedestal %0d: latch cleared and armed at the release", value));
      #(count_start - $realtime + PERIOD / 2);
      check(dut.gray == 10'd0,
            $sformatf("pedestal %0d: counter 0 in the count's first cycle", value));
      #(PERIOD);
      check(dut.gray == 10'd1,
            $sformatf("pedestal %0d: count starts %0d cycles after the release", value, value));
      finish_conversion();
      check(ovf && raw == 10'd1023 && !dut.hit,
            $sformatf("pedestal %0d: no edge gives ovf with raw 1023 (got ovf %0d raw %0d)", value,
                      ovf, raw));
      check(near(done_rise, ramp_release + (value + 1024 + RESULT_CYCLES) * PERIOD),
            $sformatf("pedestal %0d: done %0d cycles after the release", value,
                      value + 1024 + RESULT_CYCLES));
    end

    note("pedestal 0 keeps the edge already there at the count's first edge");
    write_pedestal(7'd0);
    start(SOURCE_SIG);
    finish_conversion();
    @(negedge clk);
    cmp = 1'b1;
    start(SOURCE_SIG);
    finish_conversion();
    check(raw == 10'd0 && !ovf,
          $sformatf("pedestal 0: comparator high at the release gives raw 0 (got %0d ovf %0d)",
                    raw, ovf));
    start(SOURCE_SIG);
    cmp_rise_at(ramp_release - 1.0);
    finish_conversion();
    check(raw == 10'd0 && !ovf,
          $sformatf("pedestal 0: an edge just before the release gives raw 0 (got %0d ovf %0d)",
                    raw, ovf));
    start(SOURCE_SIG);
    cmp_rise_at(ramp_release + 1.0);
    finish_conversion();
    check(raw == 10'd0 && !ovf,
          $sformatf("pedestal 0: an edge in the count's first cycle gives raw 0 (got %0d ovf %0d)",
                    raw, ovf));
    start(SOURCE_SIG);
    cmp_rise_at(ramp_release + PERIOD + 1.0);
    finish_conversion();
    check(raw == 10'd1 && !ovf,
          $sformatf("pedestal 0: an edge in the second cycle gives raw 1 (got %0d ovf %0d)",
                    raw, ovf));
    write_pedestal(7'd23);

    // Requests while busy
    note("trigger while busy");
    check(!missed, "missed clear before the case");
    fork
      begin
        start(SOURCE_SIG);
        cmp_rise_at(count_start + 100 * PERIOD + 1.0);
        finish_conversion();
      end
      begin
        @(posedge busy);
        #(50 * PERIOD + 2.0);
        trig = 1'b1;
        #(2 * PERIOD);
        trig = 1'b0;
      end
    join
    check(missed && raw == 10'd100 &&
          near(done_rise, trigger_edge + CONVERSION_CYCLES * PERIOD),
          "trigger ignored, missed set, conversion unchanged");
    repeat (5) @(negedge clk);
    check(missed && pd, "missed stays set after the conversion");

    note("calibration request while busy");
    fork
      begin
        start(SOURCE_SIG);
        check(!missed, "missed cleared by the accepted trigger");
        cmp_rise_at(count_start + 200 * PERIOD + 1.0);
        finish_conversion();
      end
      begin
        @(negedge ramp_rst);
        #(300 * PERIOD + 2.0);
        cal_req = 1'b1;
      end
    join
    check(missed && raw == 10'd200 && cal_done && !cal_fail,
          "calibration request ignored, missed set, calibration flags kept");
    repeat (20) @(negedge clk);
    check(pd && !busy && trim == 7'd75,
          "cal_req held high after the conversion starts no calibration");
    cal_req = 1'b0;
    @(negedge clk);

    note("trim write while busy");
    fork
      begin
        start(SOURCE_SIG);
        finish_conversion();
      end
      begin
        @(posedge busy);
        #(10 * PERIOD + 2.0);
        check(!missed, "missed cleared by the accepted trigger");
        trim_in = 7'd3;
        wr_trim = 1'b1;
        #(PERIOD);
        wr_trim = 1'b0;
      end
    join
    check(missed && trim == 7'd75, "trim write ignored, missed set");

    note("zero write while busy");
    fork
      begin
        start(SOURCE_SIG);
        check(!missed, "missed cleared by the accepted trigger");
        finish_conversion();
      end
      begin
        @(negedge ramp_rst);
        #(PEDESTAL_RESET * PERIOD + 1024 * PERIOD + 2.0);
        zero_in = 10'd5;
        wr_zero = 1'b1;
        #(PERIOD);
        wr_zero = 1'b0;
      end
    join
    check(missed && zero == 10'd17 && result == 10'd1006, "zero write ignored, missed set");

    note("pedestal write while busy");
    fork
      begin
        start(SOURCE_SIG);
        check(!missed, "missed cleared by the accepted trigger");
        cmp_rise_at(count_start + 40 * PERIOD + 1.0);
        finish_conversion();
      end
      begin
        @(negedge ramp_rst);
        #(5 * PERIOD + 2.0);
        pedestal_in = 7'd0;
        wr_pedestal = 1'b1;
        #(PERIOD);
        wr_pedestal = 1'b0;
      end
    join
    check(missed && pedestal == 7'd23 && raw == 10'd40,
          "pedestal write in the pedestal ignored, missed set, count unchanged");

    // Calibrations on the synthetic channels
    use_channel = 1'b1;

    note("calibration on a cal_req edge while asleep, the pedestal register at 77");
    write_pedestal(7'd77);
    write_zero(10'd500);
    check(pedestal == 7'd77, "pedestal written before the calibration");
    calibrate();
    check_calibration("nominal again", kept, conversions);
    check(kept == nominal_kept && int'(pedestal) == nominal_pedestal && int'(zero) == nominal_zero,
          "the search runs without pedestal whatever the register holds");
    check(!missed, "missed clear after an undisturbed calibration");

    note("calibration requests and register writes while calibrating");
    recording_clear();
    recording = 1'b1;
    fork
      begin
        @(negedge clk);
        cal_req = 1'b1;
        @(negedge busy);
        @(negedge clk);
      end
      begin
        @(posedge busy);
        #(PERIOD * 5 + 0.5);
        check(busy && !missed, "missed clear when the calibration starts");
        cal_req = 1'b0;
        #(PERIOD * 100);
        trig = 1'b1;
        #(PERIOD * 2);
        trig = 1'b0;
        check(missed, "trigger during the wake ignored, missed set");
        wait (releases == 3);
        #(PERIOD * 200 + 0.5);
        cal_req = 1'b1;
        #(PERIOD * 2);
        check(busy && resets == 2, "calibration request during a count ignored");
        wait (closes == 6);
        #(PERIOD * 10 + 0.5);
        held_trim = trim;
        trim_in   = ~held_trim;
        wr_trim   = 1'b1;
        #(PERIOD);
        wr_trim = 1'b0;
        #(PERIOD);
        check(trim == held_trim, "trim write while sampling in a calibration ignored");
        wait (closes == nominal_conversions);
        #(PERIOD * 1.5);
        held_pedestal = pedestal;
        pedestal_in   = 7'd99;
        wr_pedestal   = 1'b1;
        #(PERIOD);
        wr_pedestal = 1'b0;
        #(PERIOD);
        check(pedestal == held_pedestal,
              "pedestal write while the kept code is decided ignored");
        wait (releases == nominal_conversions);
        #(PERIOD * 500 + 0.5);
        held_zero     = zero;
        held_pedestal = pedestal;
        zero_in       = ~held_zero;
        wr_zero       = 1'b1;
        pedestal_in   = ~held_pedestal;
        wr_pedestal   = 1'b1;
        #(PERIOD);
        wr_zero     = 1'b0;
        wr_pedestal = 1'b0;
        #(PERIOD);
        check(zero == held_zero && pedestal == held_pedestal && missed,
              "zero and pedestal writes during the final count ignored, missed still set");
      end
    join
    cal_req   = 1'b0;
    recording = 1'b0;
    check_calibration("disturbed", kept, conversions);
    check(kept == nominal_kept && int'(pedestal) == nominal_pedestal &&
          int'(zero) == nominal_zero && conversions == nominal_conversions,
          "trim, pedestal and ZERO as in the undisturbed calibration");
    check(missed, "missed still set after the calibration");
    start(SOURCE_SIG);
    check(!missed, "missed cleared by the next accepted trigger");
    finish_conversion();

    // Reset during a calibration
    note("reset during a calibration");
    write_pedestal(7'd50);
    @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    #(3000 * PERIOD + 1.3);
    check(busy && !cal_done, "calibration running");
    rst_n = 1'b0;
    #0.1;
    check(all_known(outputs()), "every output known right after reset");
    check(pd && ramp_rst && !busy && !done && !missed && !cal_done && !cal_fail &&
          trim == 7'd64 && zero == 10'd0 && pedestal == 7'd23,
          "reset returns to sleep at once with the reset values");
    reset_release();
    check(pd && !busy && !cal_done, "asleep after release with cal_req low");

    // Reset during a conversion
    note("reset during a conversion");
    use_channel = 1'b0;
    start(SOURCE_SIG);
    #(300 * PERIOD + 1.3);
    rst_n = 1'b0;
    #0.1;
    check(all_known(outputs()), "every output known right after reset");
    check(pd && ramp_rst && !busy && !done && !missed && trim == 7'd64 && zero == 10'd0,
          "reset returns to sleep at once");
    reset_release();
    check(pd && !busy, "asleep after release");
    write_zero(10'd17);
    convert_edge(517, 1.0, 10'd517, 10'd500, 1'b0);

    // Triggers near reset release
    note("trigger held high through reset");
    release_with_trigger(0, 1'b0);
    repeat (10) @(negedge clk);
    check(pd && !busy && !missed, "a trigger held through reset starts nothing and is not missed");
    trig = 1'b0;
    repeat (3) @(negedge clk);
    check(pd && !busy && !missed, "its fall starts nothing");
    start(SOURCE_SIG);
    finish_conversion();
    check(!missed && ovf, "the next trigger is taken");

    note("trigger rising one cycle after reset release");
    release_with_trigger(1, 1'b0);
    repeat (3) @(negedge clk);
    check(missed && pd && !busy && !done,
          "a trigger seen while the controller is still in reset sets missed and starts nothing");
    start(SOURCE_SIG);
    check(!missed, "missed cleared by the next accepted trigger");
    finish_conversion();

    note("trigger rising two cycles after reset release");
    release_with_trigger(2, 1'b0);
    expect_taken("trigger two cycles after release");

    note("trigger rising three and five cycles after reset release");
    release_with_trigger(3, 1'b0);
    expect_taken("trigger three cycles after release");
    release_with_trigger(5, 1'b0);
    expect_taken("trigger five cycles after release");

    note("calibration request held through reset with a trigger one or two cycles after release");
    for (int cycles = 1; cycles <= 2; cycles++) begin
      release_with_trigger(cycles, 1'b1);
      repeat (3) @(negedge clk);
      check(busy && !pd && missed && trim == 7'd64 && !cal_done,
            $sformatf("trigger %0s after release: the calibration starts, missed set",
                      (cycles == 1) ? "one cycle" : "two cycles"));
      rst_n = 1'b0;
      cal_req = 1'b0;
      @(negedge clk);
    end
    reset_release();
    check(pd && !busy && !missed, "asleep after release with cal_req low");
  endtask

  // Convert held levels across the span on the channel and check each against its equations
  task automatic convert_levels(input string label);
    real levels[8] = '{0.255, 0.30, 0.35, 0.45, 0.50, 0.60, 0.69, 0.745};
    real crossing;
    int  count;
    int  difference;
    foreach (levels[i]) begin
      vsig = levels[i];
      crossing = crossing_after(vsig, trim);
      count = count_of(crossing, int'(pedestal));
      start(SOURCE_SIG);
      finish_conversion();
      difference = (raw >= zero) ? int'(raw) - int'(zero) : 0;
      check(count_matches(crossing, int'(pedestal), raw, ovf) && result == 10'(difference),
            $sformatf({"%s: %0.3f V at code %0d, edge %0.3f ns after release, reads raw %0d ",
                       "ovf %0d (got raw %0d result %0d ovf %0d)"}, label, vsig, trim, crossing,
                      (count < 0) ? 1023 : count, count < 0, raw, result, ovf));
    end
    vsig = SIG_LEVEL;
  endtask

  // ---------------------------------------------------------------------------------------------
  // The other channels, after their calibration at release

  task automatic channel_cases();
    if (channel_name == "slow" || channel_name == "slow_long") begin
      note("slow channel: the reference at code 64 overflows");
      check(conv_trim[1] == 7'd64 && conv_ovf[1] && !conv_ovf[0],
            $sformatf("%s: the first trial's reference overflows", channel_name));
      check(conv_trim[2] == 7'd96,
            $sformatf("%s: the overflowing pair reads too slow and keeps bit 64", channel_name));
      check(!cal_fail && kept == 100,
            $sformatf("%s: code 100 kept (got %0d)", channel_name, kept));
      check(zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("%s: ZERO at 8 +- 1 (got %0d)", channel_name, zero));

    end else if (channel_name == "top") begin
      note("a channel that needs more than code 127");
      check(kept == 127 && trim == 7'd127 && cal_fail && cal_done,
            "the top of the trim kept, cal_fail set");
      check(conversions == 15, "no pair past code 127");
      check(zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("top: pedestal and ZERO kept from the calibration (ZERO %0d)", zero));

      // The zero edge at code 0 comes 10 + 20 mV / (0.0643 V/us) = 321 ns after the release, so
      // it reads 80 at pedestal 0, 79 at pedestal 1, and 0 at pedestal 127, where the comparator
      // is already high when counting starts. The reference is never reached.
      note("pedestals of 0, 1 and 127 at code 0, no edge on the reference");
      write_trim(7'd0);
      for (int i = 0; i < 3; i++) begin
        int value;
        int expected;
        value    = (i == 0) ? 0 : ((i == 1) ? 1 : 127);
        expected = (i == 0) ? 80 : ((i == 1) ? 79 : 0);
        write_pedestal(7'(value));
        start(SOURCE_ZERO);
        finish_conversion();
        check(count_matches(crossing_after(ZERO_LEVEL, 7'd0), value, raw, ovf) &&
              raw == 10'(expected) && !ovf,
              $sformatf("top, pedestal %0d: zero reads %0d (got %0d ovf %0d)", value, expected,
                        raw, ovf));
        if (value == 127) begin
          check(dut.started_high, "top, pedestal 127: comparator high at the count's start");
        end
        start(SOURCE_REF);
        finish_conversion();
        check(count_of(crossing_after(REF_LEVEL, 7'd0), value) < 0 && ovf && raw == 10'd1023 &&
              !dut.hit,
              $sformatf({"top, pedestal %0d: no edge on the reference gives ovf with raw 1023 ",
                         "(got ovf %0d raw %0d)"}, value, ovf, raw));
      end

    end else if (channel_name == "bottom") begin
      note("a channel that needs less than code 0");
      check(kept == 0 && trim == 7'd0 && cal_fail && cal_done,
            "a channel that needs less than code 0: code 0 kept, cal_fail set");
      check(conversions == 17, "code 0 converted as one more pair");
      check(zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("bottom: pedestal and ZERO kept from the calibration (ZERO %0d)", zero));

      note("a new calibration clears cal_fail and cal_done when it starts");
      calibrate();
      check_calibration("bottom again", kept, conversions);
      check(kept == 0 && cal_fail && cal_done, "bottom again: code 0 kept, cal_fail set again");

    end else if (channel_name == "longest") begin
      note("longest calibration: 17 conversions and the largest pedestal");
      check(conversions == 17 && pedestal == 7'd127,
            $sformatf("17 conversions with the pedestal clamped at 127 (got %0d, %0d)",
                      conversions, pedestal));
      info($sformatf("longest calibration: %0d cycles",
                     $rtoi((cal_end - cal_start) / PERIOD + 0.5)));

    end else if (channel_name == "plus_5_sigma") begin
      // An offset of 5 sigma (12.5 mV) moves the zero edge by 100 ns at 0.125 V/us, or 25
      // counts from the nominal channel's 42.
      note("pedestal centring at +5 sigma of offset");
      check(!cal_fail && zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("+5 sigma: ZERO at 8 +- 1 (got %0d)", zero));
      check(kept == 64 && pedestal == 7'd59,
            $sformatf("+5 sigma: code 64, pedestal 25 counts above the nominal 34 (got %0d, %0d)",
                      kept, pedestal));

    end else if (channel_name == "minus_5_sigma") begin
      note("pedestal centring at -5 sigma of offset");
      check(!cal_fail && zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("-5 sigma: ZERO at 8 +- 1 (got %0d)", zero));
      check(kept == 64 && pedestal == 7'd9,
            $sformatf("-5 sigma: code 64, pedestal 25 counts below the nominal 34 (got %0d, %0d)",
                      kept, pedestal));

    end else if (channel_name == "clamp_low") begin
      note("pedestal clamped at 0 below about -17 mV");
      check(pedestal == 7'd0 && zero == 10'd6 && !cal_fail,
            $sformatf("pedestal 0, ZERO still converted below 8 at 6 (got %0d, %0d)", pedestal,
                      zero));

    end else if (channel_name == "clamp_high") begin
      note("pedestal clamped at 127");
      check(pedestal == 7'd127 && zero == 10'd29 && !cal_fail,
            $sformatf("pedestal 127, ZERO above 8 at 29 (got %0d, %0d)", pedestal, zero));

    end else if (channel_name == "zero_135") begin
      note("pedestal at the top of its range, unclamped");
      check(kept_zero == 135 && pedestal == 7'd127 && zero == 10'(ZERO_TARGET) && !cal_fail,
            $sformatf("kept zero count 135: pedestal 127 unclamped, ZERO 8 (got %0d, %0d, %0d)",
                      kept_zero, pedestal, zero));

    end else if (channel_name == "zero_136") begin
      note("pedestal at the top of its range, clamped");
      check(kept_zero == 136 && pedestal == 7'd127 && zero == 10'(ZERO_TARGET + 1) && !cal_fail,
            $sformatf("kept zero count 136: pedestal clamped at 127, ZERO 9 (got %0d, %0d, %0d)",
                      kept_zero, pedestal, zero));

    end else if (channel_name == "zero_high") begin
      note("calibration that fails on a final ZERO of 0");
      check(conv_raw[0] == 10'd0 && !conv_ovf[0] && conv_crossing[0] < 0.0,
            "comparator already high at the count's start: raw 0 without ovf");
      check(kept > 0 && kept < 127 && pedestal == 7'd0 && zero == 10'd0 && cal_fail && cal_done,
            "ZERO reads 0: cal_fail set, code, pedestal and ZERO kept");

    end else if (channel_name == "tie_odd" || channel_name == "tie_even") begin
      note("a tie between code and code + 1 keeps the lower code");
      check(search_code == ((channel_name == "tie_odd") ? 3 : 4) &&
            search_miss == search_next_miss && kept == search_code,
            $sformatf("code %0d and %0d both %0d from 900, %0d kept", search_code,
                      search_code + 1, search_miss, kept));

    end else if (channel_name == "extra_up") begin
      note("one more pair at code 0, code 1 nearer");
      check(search_code == 0 && conversions == 17 && kept == 1 && !cal_fail,
            $sformatf("code 1 nearer than code 0 (%0d against %0d): 1 kept, cal_fail low",
                      search_next_miss, search_miss));

    end else if (channel_name == "extra_down") begin
      note("one more pair at code 0, code 0 nearer");
      check(search_code == 0 && conversions == 17 && kept == 0 && cal_fail,
            $sformatf("code 0 nearer than code 1 (%0d against %0d): 0 kept, cal_fail set",
                      search_miss, search_next_miss));

    end else if (channel_name == "extra_tie") begin
      note("one more pair at code 0, a tie");
      check(search_code == 0 && conversions == 17 && search_miss == search_next_miss &&
            kept == 0 && cal_fail,
            $sformatf("codes 0 and 1 both %0d from 900: 0 kept, cal_fail set", search_miss));

    end else if (channel_name == "curved") begin
      note("unequal curved followers, a delay that slopes with common mode, a comparator offset");
      check(kept > 0 && kept < 127 && !cal_fail &&
            zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("curved: code %0d inside the range, ZERO at 8 +- 1 (got %0d)", kept, zero));
      convert_levels("curved");

    end else if (channel_name == "curved_top") begin
      note("a curved channel that needs more than code 127");
      check(kept == 127 && trim == 7'd127 && cal_fail && cal_done && conversions == 15,
            $sformatf("curved_top: code 127 kept after 15 conversions, cal_fail set (got %0d, %0d)",
                      kept, conversions));
      check(zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("curved_top: pedestal and ZERO kept from the calibration (ZERO %0d)", zero));
      convert_levels("curved_top");

    end else if (channel_name.len() == 8 && channel_name.substr(0, 5) == "sweep_") begin
      note("sweep across the trim range");
      check(!cal_fail && zero >= 10'(ZERO_TARGET - 1) && zero <= 10'(ZERO_TARGET + 1),
            $sformatf("%s: ZERO at 8 +- 1 (got %0d)", channel_name, zero));

    end else begin
      failed++;
      $display("  FAIL  no case for the channel %s", channel_name);
    end
  endtask

  initial begin
    passed      = 0;
    failed      = 0;
    unknowns    = 0;
    looks       = 0;
    watched_cycles = 0;
    overlaps    = 0;
    watching    = 1'b0;
    recording   = 1'b0;
    use_channel = 1'b1;
    recording_clear();
    read_channel();

    // Reset
    note("reset");
    idle_inputs();
    trig    = 1'b1;
    cal_req = 1'b1;
    rst_n   = 1'b0;
    #1;
    watching = 1'b1;
    check(all_known(outputs()), "every output known in reset before the first clock edge");

    // Check the reset values after two edges in reset
    // A two-state simulator (Verilator) starts the reset flops low, so it sees no reset edge and
    // applies the reset at the first clock edge.
    repeat (2) @(negedge clk);
    check(pd && ramp_rst && !s_sig && !s_zero && !s_ref && !busy && !done && !ovf && !missed,
          "reset asleep with switches open and ramp held");
    check(trim == 7'd64 && zero == 10'd0 && raw == 10'd0 && result == 10'd0 && pedestal == 7'd23,
          "reset register values");
    check(!cal_done && !cal_fail, "calibration flags low in reset");

    // A calibration request held high through reset starts the calibration at release
    note($sformatf("calibration request held through reset, channel %s", channel_name));
    recording_clear();
    recording = 1'b1;
    reset_release();
    check(all_known(outputs()), "every output known after reset release");
    check(busy && !pd && !missed && !cal_done && !cal_fail,
          "calibration running after release, the held trigger not missed");
    repeat (20) @(negedge clk);
    check(!s_sig && !s_zero && !s_ref && ramp_rst && trim == 7'd64,
          "calibration wakes with every switch open, the ramp held and trim at the first trial 64");
    trig = 1'b0;
    @(negedge busy);
    @(negedge clk);
    recording = 1'b0;
    check_calibration(channel_name, kept, conversions);
    check(!missed, "trigger held through reset and released during the calibration is not missed");
    repeat (20) @(negedge clk);
    check(pd && !busy && cal_done, "cal_req still high after the calibration starts nothing more");
    cal_req = 1'b0;
    repeat (2) @(negedge clk);

    // Cases of the channel
    if (channel_name == "nominal") begin
      nominal_cases();
    end else begin
      channel_cases();
    end

    // Summary
    check(unknowns == 0, $sformatf("no unknown output after reset (%0d seen)", unknowns));
    check(watched_cycles > 0 && looks >= 2 * watched_cycles,
          $sformatf("outputs watched at both edges of all %0d cycles (%0d looks)", watched_cycles,
                    looks));
    check(overlaps == 0, $sformatf("no switch overlap in the whole run (%0d seen)", overlaps));
    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) begin
      $fatal(1, "%0d checks failed", failed);
    end
    $finish;
  end

endmodule
