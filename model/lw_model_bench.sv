// Channel model with its controller

`timescale 1ns / 1ps

module lw_model_bench;

  localparam real PERIOD      = 4.0;
  localparam real ZERO_LEVEL  = 0.25;
  localparam real REF_LEVEL   = 0.70;
  localparam real RESET_LEVEL = 0.23;

  // A calibration is at most 17 conversions of about 1300 cycles after one wake
  localparam int CALIBRATION_CYCLES = 30000;
  localparam int CONVERSION_CYCLES  = 2000;

  logic       clk;
  logic       rst_n;
  logic       trig;
  logic [1:0] sel;
  logic       cal_req;
  logic       wr_trim;
  logic [6:0] trim_in;
  logic       wr_zero;
  logic [9:0] zero_in;
  logic       wr_pedestal;
  logic [6:0] pedestal_in;

  logic       cmp;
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

  real supply;
  real vsig;

  always #(PERIOD / 2) clk = ~clk;

  lw_ctrl ctrl (
    .clk        (clk),
    .rst_n      (rst_n),
    .trig       (trig),
    .sel        (sel),
    .cal_req    (cal_req),
    .cmp        (cmp),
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
    .cmp     (cmp)
  );

  // Wait for done, cal_done or pd by cycle count
  localparam int FLAG_DONE     = 0;
  localparam int FLAG_CAL_DONE = 1;
  localparam int FLAG_ASLEEP   = 2;

  task automatic wait_for(input int flag, input int cycles, input string what);
    bit seen;
    seen = 1'b0;
    fork
      begin
        case (flag)
          FLAG_DONE:     wait (done === 1'b1);
          FLAG_CAL_DONE: wait (cal_done === 1'b1);
          default:       wait (pd === 1'b1);
        endcase
        seen = 1'b1;
      end
      repeat (cycles) @(posedge clk);
    join_any
    disable fork;
    if (!seen) begin
      $fatal(1, "%s did not end within %0d cycles", what, cycles);
    end
  endtask

  localparam int WRITE_TRIM     = 0;
  localparam int WRITE_ZERO     = 1;
  localparam int WRITE_PEDESTAL = 2;

  task automatic write(input int register);
    @(negedge clk);
    wr_trim = (register == WRITE_TRIM);
    wr_zero = (register == WRITE_ZERO);
    wr_pedestal = (register == WRITE_PEDESTAL);
    @(negedge clk);
    wr_trim = 1'b0;
    wr_zero = 1'b0;
    wr_pedestal = 1'b0;
  endtask

  // Convert one input level
  task automatic convert(input real level);
    vsig = level;
    @(negedge clk);
    trig = 1'b1;
    repeat (2) @(negedge clk);
    trig = 1'b0;
    wait_for(FLAG_DONE, CONVERSION_CYCLES, "a conversion");
    if ($isunknown({raw, result, ovf})) begin
      $fatal(1, "a conversion of %.6f V gave an unknown word", level);
    end
    $display("conversion %.7f %0d %0d %0d", level, raw, result, ovf);
  endtask

  initial begin
    string levels_path;
    int    levels;
    int    code;
    bit    written;
    int    count;
    real   level;

    clk = 1'b0;
    supply = 1.8;
    vsig = ZERO_LEVEL;
    rst_n = 1'b0;
    trig = 1'b0;
    sel = 2'd0;
    wr_trim = 1'b0;
    wr_zero = 1'b0;
    wr_pedestal = 1'b0;
    trim_in = '0;
    zero_in = '0;
    pedestal_in = '0;

    // Calibrate at reset release, or take written registers
    written = $value$plusargs("trim=%d", code);
    cal_req = !written;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    if (written) begin
      repeat (3) @(negedge clk);
      trim_in = 7'(code);
      write(WRITE_TRIM);
      if ($value$plusargs("pedestal=%d", code)) begin
        pedestal_in = 7'(code);
        write(WRITE_PEDESTAL);
      end
      if ($value$plusargs("zero=%d", code)) begin
        zero_in = 10'(code);
        write(WRITE_ZERO);
      end
    end else begin
      wait_for(FLAG_CAL_DONE, CALIBRATION_CYCLES, "the calibration");
      @(negedge clk);
      wait_for(FLAG_ASLEEP, CONVERSION_CYCLES, "the return to sleep");
    end
    $display("code = %0d", trim);
    $display("pedestal = %0d", pedestal);
    $display("zero = %0d", zero);
    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("calibration_us = %.3f", $realtime / 1000.0);

    // Convert the listed levels
    count = 0;
    if ($value$plusargs("levels=%s", levels_path)) begin
      levels = $fopen(levels_path, "r");
      if (levels == 0) begin
        $fatal(1, "cannot open the level list %s", levels_path);
      end
      while ($fscanf(levels, "%f", level) == 1) begin
        convert(level);
        count++;
      end
      if (!$feof(levels)) begin
        $fatal(1, "%s holds something other than levels after %0d of them", levels_path, count);
      end
      $fclose(levels);
    end
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
