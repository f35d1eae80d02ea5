// Controller testbench

`timescale 1ns / 1ps

module lw_ctrl_tb;

  localparam real PERIOD      = 4.0;
  localparam int  WAKE_CYCLES = 375;
  localparam int  PEDESTAL    = 23;
  localparam real TOLERANCE   = 0.001;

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

  logic       pd;
  logic       s_sig;
  logic       s_zero;
  logic       s_ref;
  logic       ramp_rst;
  logic [6:0] trim;
  logic [9:0] result;
  logic [9:0] raw;
  logic [9:0] zero;
  logic       done;
  logic       busy;
  logic       ovf;
  logic       cal_done;
  logic       cal_fail;
  logic       missed;

  int  passed;
  int  failed;
  int  unknowns;
  int  overlaps;
  bit  watching;
  real trigger_edge;
  real switch_open;
  real ramp_release;
  real count_start;
  real done_rise;

  always #(PERIOD / 2) clk = ~clk;

  lw_ctrl dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .trig    (trig),
    .sel     (sel),
    .cal_req (cal_req),
    .cmp     (cmp),
    .wr_trim (wr_trim),
    .trim_in (trim_in),
    .wr_zero (wr_zero),
    .zero_in (zero_in),
    .pd      (pd),
    .s_sig   (s_sig),
    .s_zero  (s_zero),
    .s_ref   (s_ref),
    .ramp_rst(ramp_rst),
    .trim    (trim),
    .result  (result),
    .raw     (raw),
    .zero    (zero),
    .done    (done),
    .busy    (busy),
    .ovf     (ovf),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .missed  (missed)
  );

  // Record output edges
  always @(negedge s_sig or negedge s_zero or negedge s_ref) switch_open = $realtime;
  always @(posedge done) done_rise = $realtime;

  // Watch for unknown outputs
  always @(clk or pd or s_sig or s_zero or s_ref or ramp_rst or trim or result or raw or zero or
           done or busy or ovf or cal_done or cal_fail or missed) begin
    if (watching && !all_known({pd, s_sig, s_zero, s_ref, ramp_rst, trim, result, raw, zero,
                                done, busy, ovf, cal_done, cal_fail, missed})) begin
      unknowns++;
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

  // Test every bit by hand
  // Icarus 13 can report a known concatenation wider than 32 bits as unknown in $isunknown.
  function automatic bit all_known(input logic [47:0] value);
    for (int i = 0; i < 48; i++) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        return 1'b0;
      end
    end
    return 1'b1;
  endfunction

  function automatic bit near(input real value, input real expected);
    return (value > expected - TOLERANCE) && (value < expected + TOLERANCE);
  endfunction

  task automatic idle_inputs();
    trig    = 1'b0;
    sel     = SOURCE_SIG;
    cal_req = 1'b0;
    cmp     = 1'b0;
    wr_trim = 1'b0;
    trim_in = '0;
    wr_zero = 1'b0;
    zero_in = '0;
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

  // Trigger a conversion and return at the count's first edge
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
    count_start  = ramp_release + PEDESTAL * PERIOD;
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

  initial begin
    passed   = 0;
    failed   = 0;
    unknowns = 0;
    overlaps = 0;
    watching = 1'b0;

    // Reset
    note("reset");
    idle_inputs();
    trig    = 1'b1;
    cal_req = 1'b1;
    rst_n   = 1'b0;
    #1;
    watching = 1'b1;
    check(all_known({pd, s_sig, s_zero, s_ref, ramp_rst, trim, result, raw, zero, done, busy,
                     ovf, cal_done, cal_fail, missed}),
          "every output known in reset before the first clock edge");

    // Check the reset values after two edges in reset
    // A two-state simulator (Verilator) starts the reset flops low, so it sees no reset edge and
    // applies the reset at the first clock edge.
    repeat (2) @(negedge clk);
    check(pd && ramp_rst && !s_sig && !s_zero && !s_ref && !busy && !done && !ovf && !missed,
          "reset asleep with switches open and ramp held");
    check(trim == 7'd64 && zero == 10'd0 && raw == 10'd0 && result == 10'd0,
          "reset register values");
    check(!cal_done && !cal_fail, "calibration flags low in reset");
    reset_release();
    repeat (10) @(negedge clk);
    check(all_known({pd, s_sig, s_zero, s_ref, ramp_rst, trim, result, raw, zero, done, busy,
                     ovf, cal_done, cal_fail, missed}),
          "every output known after reset release");
    check(pd && !busy && !missed,
          "trigger and calibration request held through reset leave the channel asleep");
    check(!cal_done && !cal_fail, "calibration request completes nothing");
    trig    = 1'b0;
    cal_req = 1'b0;
    repeat (2) @(negedge clk);

    // Register writes
    note("register writes while asleep");
    write_trim(7'd75);
    write_zero(10'd17);
    check(trim == 7'd75, "trim written");
    check(zero == 10'd17, "zero written");
    check(!missed && pd && !busy, "writes while asleep set nothing else");

    // Calibration request while asleep
    note("calibration request while asleep");
    @(negedge clk);
    cal_req = 1'b1;
    repeat (20) @(negedge clk);
    check(pd && !busy && !missed && !cal_done, "calibration request leaves the channel asleep");
    cal_req = 1'b0;
    @(negedge clk);

    // Signal conversion and its timing
    note("signal conversion with an edge at count 517");
    start(SOURCE_SIG);
    check(near(switch_open, trigger_edge + WAKE_CYCLES * PERIOD),
          $sformatf("sample switch opens %0d cycles after the trigger edge", WAKE_CYCLES));
    check(near(ramp_release, trigger_edge + (WAKE_CYCLES + 2) * PERIOD),
          "ramp released 2 cycles after the switch opens");
    #(count_start - $realtime - PERIOD - 1.0);
    check(dut.latch_clear && dut.gray == 10'd0, "latch held clear until the last pedestal cycle");
    #(2.0);
    check(!dut.latch_clear && dut.gray == 10'd0, "latch released one cycle before the count");
    #(PERIOD);
    check(dut.gray == 10'd0, "counter reads 0 in the count's first cycle");
    #(PERIOD * 517);
    check(dut.gray == 10'(517 ^ (517 >> 1)), "counter reads Gray 517 in cycle 517");
    cmp = 1'b1;
    finish_conversion();
    check(raw == 10'd517 && result == 10'd500 && !ovf,
          $sformatf("raw 517 result 500 without ovf (got %0d %0d %0d)", raw, result, ovf));
    check(near(done_rise, count_start + (1024 + 3) * PERIOD),
          "done rises 3 cycles after the window closes");
    check(pd && ramp_rst && !busy && done, "asleep with done held after the conversion");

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

    // Input selection and break before make
    note("break before make for each input");
    start(SOURCE_ZERO);
    check(near(ramp_release - switch_open, 2 * PERIOD), "zero switch opens 2 cycles before release");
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
    check(missed && raw == 10'd100 && near(done_rise, trigger_edge + 1427 * PERIOD),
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
    check(missed && raw == 10'd200 && !cal_done && !cal_fail,
          "calibration request ignored, missed set");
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
        #(PEDESTAL * PERIOD + 1024 * PERIOD + 2.0);
        zero_in = 10'd5;
        wr_zero = 1'b1;
        #(PERIOD);
        wr_zero = 1'b0;
      end
    join
    check(missed && zero == 10'd17 && result == 10'd1006, "zero write ignored, missed set");

    // Reset during a conversion
    note("reset during a conversion");
    start(SOURCE_SIG);
    #(300 * PERIOD + 1.3);
    rst_n = 1'b0;
    #0.1;
    check(all_known({pd, s_sig, s_zero, s_ref, ramp_rst, trim, result, raw, zero, done, busy,
                     ovf, cal_done, cal_fail, missed}),
          "every output known right after reset");
    check(pd && ramp_rst && !busy && !done && !missed && trim == 7'd64 && zero == 10'd0,
          "reset returns to sleep at once");
    reset_release();
    check(pd && !busy, "asleep after release");
    write_zero(10'd17);
    convert_edge(517, 1.0, 10'd517, 10'd500, 1'b0);

    // Summary
    check(unknowns == 0, $sformatf("no unknown output after reset (%0d seen)", unknowns));
    check(overlaps == 0, $sformatf("no switch overlap in the whole run (%0d seen)", overlaps));
    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) begin
      $fatal(1, "%0d checks failed", failed);
    end
    $finish;
  end

endmodule
