// Wilkinson channel controller

`timescale 1ns / 1ps

module lw_ctrl #(
  parameter int WAKE_CYCLES = 375,
  parameter int PEDESTAL    = 23
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trig,
  input  logic [1:0] sel,
  input  logic       cal_req,
  input  logic       cmp,
  input  logic       wr_trim,
  input  logic [6:0] trim_in,
  input  logic       wr_zero,
  input  logic [9:0] zero_in,
  output logic       pd,
  output logic       s_sig,
  output logic       s_zero,
  output logic       s_ref,
  output logic       ramp_rst,
  output logic [6:0] trim,
  output logic [9:0] result,
  output logic [9:0] raw,
  output logic [9:0] zero,
  output logic       done,
  output logic       busy,
  output logic       ovf,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       missed
);

  localparam int HOLD_CYCLES   = 2;
  localparam int COUNT_CYCLES  = 1024;
  localparam int RESULT_CYCLES = 3;
  localparam int TIMER_WIDTH   = 10;

  localparam logic [6:0] TRIM_RESET = 7'd64;

  localparam logic [1:0] SOURCE_ZERO = 2'd1;
  localparam logic [1:0] SOURCE_REF  = 2'd2;

  typedef enum logic [2:0] {
    STATE_SLEEP,
    STATE_WAKE,
    STATE_HOLD,
    STATE_PEDESTAL,
    STATE_COUNT,
    STATE_RESULT
  } state_t;

  state_t                 state;
  state_t                 state_next;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] timer_next;
  logic [1:0]             source;
  logic [1:0]             source_next;

  logic       reset_n;
  logic [1:0] reset_pipe;
  logic       trig_last;
  logic       cal_last;
  logic       trig_rise;
  logic       cal_rise;
  logic       awake;
  logic       accept;
  logic       intrusion;

  logic       latch_clear;
  logic       gray_clear;
  logic       gray_enable;
  logic [9:0] gray;
  logic       hit;
  logic [9:0] hit_gray;
  logic [1:0] hit_sync;
  logic [1:0] cmp_sync;
  logic       started_high;

  function automatic logic [9:0] gray_to_binary(input logic [9:0] value);
    logic [9:0] binary;
    binary[9] = value[9];
    for (int i = 8; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ value[i];
    end
    return binary;
  endfunction

  // Release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_pipe <= '0;
    end else begin
      reset_pipe <= {reset_pipe[0], 1'b1};
    end
  end

  assign reset_n = reset_pipe[1];

  // Detect request edges
  // A calibration request held high through reset counts as a rising edge at release, while a
  // trigger held high through reset does not start a conversion.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trig_last <= 1'b1;
      cal_last  <= 1'b0;
    end else begin
      trig_last <= trig;
      cal_last  <= cal_req;
    end
  end

  assign trig_rise = trig & ~trig_last;
  assign cal_rise  = cal_req & ~cal_last;
  assign awake     = (state != STATE_SLEEP);
  assign accept    = !awake && trig_rise;
  assign intrusion = awake && (trig_rise || cal_rise || wr_trim || wr_zero);

  // Sequence the phases
  // A calibration request (cal_rise) in sleep is to start the trim search from STATE_SLEEP. The
  // search does not exist yet, so the request leaves the channel asleep, and only its arrival
  // while awake is recorded (missed).
  always_comb begin
    state_next  = state;
    timer_next  = timer - 1'b1;
    source_next = accept ? sel : source;
    case (state)
      STATE_SLEEP: begin
        timer_next = '0;
        if (accept) begin
          state_next = STATE_WAKE;
          timer_next = TIMER_WIDTH'(WAKE_CYCLES - 1);
        end
      end
      STATE_WAKE: begin
        if (timer == '0) begin
          state_next = STATE_HOLD;
          timer_next = TIMER_WIDTH'(HOLD_CYCLES - 1);
        end
      end
      STATE_HOLD: begin
        if (timer == '0) begin
          state_next = STATE_PEDESTAL;
          timer_next = TIMER_WIDTH'(PEDESTAL - 1);
        end
      end
      STATE_PEDESTAL: begin
        if (timer == '0) begin
          state_next = STATE_COUNT;
          timer_next = TIMER_WIDTH'(COUNT_CYCLES - 1);
        end
      end
      STATE_COUNT: begin
        if (timer == '0) begin
          state_next = STATE_RESULT;
          timer_next = TIMER_WIDTH'(RESULT_CYCLES - 1);
        end
      end
      STATE_RESULT: begin
        if (timer == '0) begin
          state_next = STATE_SLEEP;
          timer_next = '0;
        end
      end
      default: begin
        state_next = STATE_SLEEP;
        timer_next = '0;
      end
    endcase
  end

  // Drive the analog controls from flops
  // The latch is released one cycle before the count starts, while the counter still reads 0,
  // so that an edge near the start is either latched as 0 or seen by started_high.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= STATE_SLEEP;
      timer       <= '0;
      source      <= '0;
      pd          <= 1'b1;
      ramp_rst    <= 1'b1;
      s_sig       <= 1'b0;
      s_zero      <= 1'b0;
      s_ref       <= 1'b0;
      busy        <= 1'b0;
      latch_clear <= 1'b1;
    end else begin
      state       <= state_next;
      timer       <= timer_next;
      source      <= source_next;
      pd          <= (state_next == STATE_SLEEP);
      ramp_rst    <= (state_next == STATE_SLEEP) || (state_next == STATE_WAKE) ||
                     (state_next == STATE_HOLD);
      s_zero      <= (state_next == STATE_WAKE) && (source_next == SOURCE_ZERO);
      s_ref       <= (state_next == STATE_WAKE) && (source_next == SOURCE_REF);
      s_sig       <= (state_next == STATE_WAKE) && (source_next != SOURCE_ZERO) &&
                     (source_next != SOURCE_REF);
      busy        <= (state_next != STATE_SLEEP);
      latch_clear <= !((state_next == STATE_PEDESTAL && timer_next == '0) ||
                       state_next == STATE_COUNT || state_next == STATE_RESULT);
    end
  end

  // Count in Gray code
  assign gray_clear  = (state != STATE_COUNT);
  assign gray_enable = (state == STATE_COUNT) && (timer != '0);

  lw_gray #(
    .WIDTH(10)
  ) counter (
    .clk   (clk),
    .rst_n (reset_n),
    .clear (gray_clear),
    .enable(gray_enable),
    .gray  (gray)
  );

  // Latch the first comparator edge
  always_ff @(posedge cmp or posedge latch_clear) begin
    if (latch_clear) begin
      hit      <= 1'b0;
      hit_gray <= '0;
    end else if (!hit) begin
      hit      <= 1'b1;
      hit_gray <= gray;
    end
  end

  // Synchronise the latch flag and the comparator level
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      hit_sync <= '0;
      cmp_sync <= '0;
    end else begin
      hit_sync <= {hit_sync[0], hit};
      cmp_sync <= {cmp_sync[0], cmp};
    end
  end

  // Record a comparator already high at the count's first edge
  // Two cycles after that edge, cmp_sync[1] holds the level that the edge sampled.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      started_high <= 1'b0;
    end else if (state == STATE_COUNT && timer == TIMER_WIDTH'(COUNT_CYCLES - 2)) begin
      started_high <= cmp_sync[1];
    end
  end

  // Load the results
  // hit_sync[1] two cycles after the window closes shows the flag as sampled at the closing
  // edge, so an edge after the window never counts.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      raw    <= '0;
      ovf    <= 1'b0;
      result <= '0;
      done   <= 1'b0;
    end else begin
      if (state == STATE_RESULT && timer == TIMER_WIDTH'(1)) begin
        if (started_high) begin
          raw <= '0;
          ovf <= 1'b0;
        end else if (hit_sync[1]) begin
          raw <= gray_to_binary(hit_gray);
          ovf <= 1'b0;
        end else begin
          raw <= '1;
          ovf <= 1'b1;
        end
      end

      if (state == STATE_RESULT && timer == '0) begin
        result <= (raw > zero) ? raw - zero : '0;
        done   <= 1'b1;
      end else if (accept) begin
        done <= 1'b0;
      end
    end
  end

  // Write the registers while asleep
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim <= TRIM_RESET;
      zero <= '0;
    end else if (!awake) begin
      if (wr_trim) begin
        trim <= trim_in;
      end
      if (wr_zero) begin
        zero <= zero_in;
      end
    end
  end

  // Flag requests that arrive while awake
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      missed <= 1'b0;
    end else if (accept) begin
      missed <= 1'b0;
    end else if (intrusion) begin
      missed <= 1'b1;
    end
  end

  // Hold the calibration flags low
  assign cal_done = 1'b0;
  assign cal_fail = 1'b0;

endmodule
