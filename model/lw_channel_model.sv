// Channel real-number model

`timescale 1ns / 1ps

module lw_channel_model #(
  parameter string PARAMETERS = ""
) (
  // Supplies are those of the characterisation's corner
  /* verilator lint_off UNUSEDSIGNAL */
  input  real  vdda,
  input  real  vddd,
  input  real  vss,
  /* verilator lint_on UNUSEDSIGNAL */
  input  real  vsig,
  input  real  vzero,
  input  real  vref,
  input  real  vrst,
  input  logic pd,
  input  logic s_sig,
  input  logic s_zero,
  input  logic s_ref,
  input  logic ramp_rst,
  input  logic t0,
  input  logic t1,
  input  logic t2,
  input  logic t3,
  input  logic t4,
  input  logic t5,
  input  logic t6,
  output logic cmp
);

  localparam int BITS  = 7;
  localparam int TERMS = BITS + 1;

  // Delays round to the 1 ps precision, so a planned time is met within it
  localparam real TIME_STEP = 0.001;

  // Characterised channel
  // Times in the file are seconds; the model keeps nanoseconds.
  real reset_level;
  real wake;
  real step;
  int  points;
  real ramp_table[];
  real signal_in[];
  real signal_out[];
  real replica_in[];
  real replica_out[];
  real delay_common[];
  real delay_time[];
  real offset;

  // State
  real         ramp_now[];
  int          ramp_code;
  bit          ramp_rising;
  real         held;
  real         released_at;
  real         awake_at;
  logic        awake;
  logic        last_ramp_rst;
  bit          ready;
  real         edge_due;
  real         wake_due;

  // Read the parameter file
  // An instance without the PARAMETERS parameter takes the file from +lw_parameters.
  string path;

  function automatic void expect_word(input int file, input string word);
    string found;
    if ($fscanf(file, "%s", found) != 1 || found != word) begin
      $fatal(1, "%s: expected '%s', read '%s'", path, word, found);
    end
  endfunction

  function automatic int read_count(input int file, input string what);
    int count;
    if ($fscanf(file, "%d", count) != 1 || count < 2) begin
      $fatal(1, "%s: %s needs a count of two or more", path, what);
    end
    return count;
  endfunction

  function automatic real read_real(input int file, input string what);
    real value;
    if ($fscanf(file, "%f", value) != 1) begin
      $fatal(1, "%s: %s is missing or not a number", path, what);
    end
    return value;
  endfunction

  task automatic read_curve(input int file, input string name, output real x[], output real y[]);
    int count;
    expect_word(file, name);
    count = read_count(file, name);
    x = new[count];
    y = new[count];
    for (int i = 0; i < count; i++) begin
      x[i] = read_real(file, name);
      y[i] = read_real(file, name);
      if (i > 0 && x[i] <= x[i-1]) begin
        $fatal(1, "%s: %s does not rise at point %0d", path, name, i);
      end
    end
  endtask

  task automatic read_parameters();
    int  file;
    int  version;
    int  codes;
    path = PARAMETERS;
    if (path == "" && !$value$plusargs("lw_parameters=%s", path)) begin
      $fatal(1, "no parameter file: set PARAMETERS or +lw_parameters");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open the parameter file %s", path);
    end
    expect_word(file, "lw_channel_model");
    version = read_count(file, "the version");
    if (version != 2) begin
      $fatal(1, "%s: version %0d, not 2", path, version);
    end

    expect_word(file, "reset");
    reset_level = read_real(file, "reset");
    expect_word(file, "wake");
    wake = read_real(file, "wake") * 1e9;
    expect_word(file, "step");
    step = read_real(file, "step") * 1e9;
    if (!(step > 0.0)) begin
      $fatal(1, "%s: the ramp step must be positive", path);
    end

    // Ramps at code 0 and at each bit alone
    expect_word(file, "ramp");
    codes = read_count(file, "ramp");
    if (codes != TERMS) begin
      $fatal(1, "%s: %0d ramps, not %0d", path, codes, TERMS);
    end
    points = read_count(file, "ramp points");
    ramp_table = new[TERMS * points];
    for (int term = 0; term < TERMS; term++) begin
      if (int'(read_real(file, "ramp code")) != (term == 0 ? 0 : 1 << (term - 1))) begin
        $fatal(1, "%s: ramp %0d is not at the expected code", path, term);
      end
      for (int i = 0; i < points; i++) begin
        ramp_table[term * points + i] = read_real(file, "ramp");
      end
    end

    read_curve(file, "signal", signal_in, signal_out);
    read_curve(file, "replica", replica_in, replica_out);
    read_curve(file, "delay", delay_common, delay_time);
    foreach (delay_time[i]) begin
      delay_time[i] = delay_time[i] * 1e9;
    end
    expect_word(file, "offset");
    offset = read_real(file, "offset");
    expect_word(file, "end");
    $fclose(file);
  endtask

  // Piecewise-linear curve, extended along its end segments
  function automatic real along(input real x[], input real y[], input real at);
    int low;
    int high;
    int last;
    last = x.size() - 1;
    low = 0;
    high = last;
    if (at <= x[0]) begin
      high = 1;
    end else if (at >= x[last]) begin
      low = last - 1;
    end else begin
      while (high - low > 1) begin
        int middle;
        middle = (low + high) / 2;
        if (x[middle] <= at) low = middle;
        else high = middle;
      end
    end
    return y[low] + (y[high] - y[low]) * (at - x[low]) / (x[high] - x[low]);
  endfunction

  // Piecewise-linear curve, held at its ends
  function automatic real clamped(input real x[], input real y[], input real at);
    if (at <= x[0]) return y[0];
    if (at >= x[x.size() - 1]) return y[y.size() - 1];
    return along(x, y, at);
  endfunction

  // Ramp of one code: code 0 plus the contribution of each bit set
  task automatic build_ramp(input int code);
    ramp_now = new[points];
    ramp_rising = 1'b1;
    for (int i = 0; i < points; i++) begin
      ramp_now[i] = ramp_table[i];
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        if ((code & (1 << bit_index)) != 0) begin
          ramp_now[i] += ramp_table[(bit_index + 1) * points + i] - ramp_table[i];
        end
      end
      if (i > 0 && ramp_now[i] < ramp_now[i-1]) begin
        ramp_rising = 1'b0;
      end
    end
    ramp_code = code;
  endtask

  // Time after release at which the ramp reaches a level, or -1 if it never does
  function automatic real crossing(input real level);
    int low;
    int high;
    if (ramp_now[0] >= level) return 0.0;
    if (ramp_rising) begin
      if (ramp_now[points - 1] < level) return -1.0;
      low = 0;
      high = points - 1;
      while (high - low > 1) begin
        int middle;
        middle = (low + high) / 2;
        if (ramp_now[middle] < level) low = middle;
        else high = middle;
      end
    end else begin
      high = 1;
      while (high < points && ramp_now[high] < level) high++;
      if (high == points) return -1.0;
      low = high - 1;
    end
    return step * (low + (level - ramp_now[low]) / (ramp_now[high] - ramp_now[low]));
  endfunction

  // Followed ramp's slope in V/ns over 40 ns around a time after release
  function automatic real followed_slope(input real at, input real trip);
    int  low;
    int  high;
    real gain;
    low = int'((at - 20.0) / step);
    high = int'((at + 20.0) / step) + 1;
    if (low < 0) low = 0;
    if (high > points - 1) high = points - 1;
    if (high <= low) low = high - 1;
    gain = (along(replica_in, replica_out, trip + 5e-3) - along(replica_in, replica_out, trip - 5e-3)) / 10e-3;
    return gain * (ramp_now[high] - ramp_now[low]) / (step * (high - low));
  endfunction

  function automatic int trim_code();
    return int'({t6, t5, t4, t3, t2, t1, t0});
  endfunction

  // Raise CMP at a time, unless a later plan moves or cancels it
  // A waiting process checks the plan in edge_due when it wakes, because Icarus gives
  // every pending process of a task the arguments of its latest call.
  task automatic raise_at(input real at);
    edge_due = at;
    if (at <= $realtime) begin
      cmp = 1'b1;
    end else begin
      fork
        begin
          #(edge_due > $realtime ? edge_due - $realtime : 0.0);
          if (edge_due >= 0.0 && $realtime >= edge_due - TIME_STEP) cmp = 1'b1;
        end
      join_none
    end
  endtask

  // Plan the comparator from the present inputs
  // The ramp runs from the later of its release and the end of the wake.
  task automatic plan();
    real follower;
    real trip;
    real delay;
    real start;
    real reach;
    edge_due = -1.0;
    if (!ready) return;

    if (last_ramp_rst === 1'b1 && ramp_rst === 1'b0) begin
      released_at = $realtime;
    end

    // Sample the selected input
    if (s_sig) held = vsig;
    else if (s_zero) held = vzero;
    else if (s_ref) held = vref;

    if (pd !== 1'b0 || awake !== 1'b1) begin
      cmp = 1'b0;
      return;
    end
    if (trim_code() != ramp_code) begin
      build_ramp(trim_code());
    end

    // Followed sample, and the ramp level at which the followed ramp meets it
    follower = along(signal_in, signal_out, held);
    trip = along(replica_out, replica_in, follower) - (vrst - reset_level);
    delay = clamped(delay_common, delay_time, follower);

    if (ramp_rst !== 1'b0) begin
      if (ramp_now[0] >= trip) raise_at($realtime + delay + offset / followed_slope(0.0, trip));
      else cmp = 1'b0;
      return;
    end
    start = released_at > awake_at ? released_at : awake_at;
    reach = crossing(trip);
    if (reach < 0.0) begin
      cmp = 1'b0;
      return;
    end

    // The offset part of the delay scales with 1/slope at the code in use
    raise_at(start + reach + delay + offset / followed_slope(reach, trip));
  endtask

  // Wake a set time after PD falls
  task automatic schedule_wake();
    awake = 1'b0;
    wake_due = -1.0;
    if (pd === 1'b0 && ready) begin
      wake_due = $realtime + wake;
      fork
        begin
          #(wake);
          if (pd === 1'b0 && wake_due >= 0.0 && $realtime >= wake_due - TIME_STEP) begin
            awake_at = $realtime;
            awake = 1'b1;
          end
        end
      join_none
    end
  endtask

  always @(pd) schedule_wake();

  initial begin
    ramp_code = -1;
    held = 0.0;
    released_at = 0.0;
    awake_at = 0.0;
    awake = 1'b0;
    edge_due = -1.0;
    wake_due = -1.0;
    cmp = 1'b0;
    read_parameters();
    ready = 1'b1;
    schedule_wake();
    plan();
  end

  always @(pd, awake, ramp_rst, s_sig, s_zero, s_ref, t0, t1, t2, t3, t4, t5, t6, vsig, vzero, vref, vrst) begin
    plan();
    last_ramp_rst = ramp_rst;
  end

endmodule
