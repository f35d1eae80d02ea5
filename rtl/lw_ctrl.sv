// Wilkinson channel controller

`timescale 1ns / 1ps

module lw_ctrl #(
  parameter int WAKE_CYCLES = 375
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
  input  logic       wr_pedestal,
  input  logic [6:0] pedestal_in,
  output logic       pd,
  output logic       s_sig,
  output logic       s_zero,
  output logic       s_ref,
  output logic       ramp_rst,
  output logic [6:0] trim,
  output logic [6:0] pedestal,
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

  localparam int HOLD_CYCLES       = 2;
  localparam int COUNT_CYCLES      = 1024;
  localparam int RESULT_CYCLES     = 4;
  localparam int CAL_SAMPLE_CYCLES = 64;
  localparam int TIMER_WIDTH       = 10;

  localparam logic [6:0] TRIM_RESET     = 7'd64;
  localparam logic [6:0] PEDESTAL_RESET = 7'd23;

  // The search aims at 900 counts between zero and reference, and the pedestal at a zero
  // count of ZERO_TARGET (8), a power of 2 so that centring it takes no wide subtraction.
  localparam logic [12:0] CAL_TARGET  = 13'd900;
  localparam int          ZERO_SHIFT  = 3;
  localparam int          ZERO_TARGET = 1 << ZERO_SHIFT;
  localparam logic [6:0]  CAL_TOP     = 7'd127;
  localparam logic [6:0]  CAL_FIRST   = 7'b1000000;

  localparam logic [1:0] SOURCE_ZERO = 2'd1;
  localparam logic [1:0] SOURCE_REF  = 2'd2;

  // Timer loads of each phase
  localparam logic [TIMER_WIDTH-1:0] WAKE_LOAD   = TIMER_WIDTH'(WAKE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] SAMPLE_LOAD = TIMER_WIDTH'(CAL_SAMPLE_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] HOLD_LOAD   = TIMER_WIDTH'(HOLD_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] COUNT_LOAD  = TIMER_WIDTH'(COUNT_CYCLES - 1);
  localparam logic [TIMER_WIDTH-1:0] RESULT_LOAD = TIMER_WIDTH'(RESULT_CYCLES - 1);

  // STATE_WAKE is the calibration's wake, with every switch open. A conversion on a trigger
  // samples through its whole wake, so it goes from STATE_SLEEP to STATE_SAMPLE.
  typedef enum logic [2:0] {
    STATE_SLEEP,
    STATE_WAKE,
    STATE_SAMPLE,
    STATE_HOLD,
    STATE_PEDESTAL,
    STATE_COUNT,
    STATE_RESULT
  } state_t;

  state_t                 state;
  state_t                 state_next;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] timer_next;
  logic                   timer_last;
  logic                   timer_last_next;
  logic [1:0]             source;
  logic [1:0]             source_next;
  logic [1:0]             source_after;     // the source of the calibration's next conversion
  logic                   sample_next;      // state_next == STATE_SAMPLE
  logic [1:0]             sample_source;    // source_next when sample_next
  logic [6:0]             pedestal_cycles;
  logic                   pedestal_skip;    // pedestal_cycles is 0
  logic                   pedestal_single;  // pedestal_cycles is 1
  logic [TIMER_WIDTH-1:0] pedestal_load;    // pedestal_cycles - 1
  logic [RESULT_CYCLES-1:0] result_cycle;

  logic       reset_n;
  logic [1:0] reset_pipe;
  logic       trig_last;
  logic       trig_rose;        // trig rose at the last edge
  logic       released;         // low until the first edge out of reset
  logic       trig_lost;        // trig rose while the pipe still held reset
  logic       cal_last;
  logic       trig_rise;
  logic       cal_rise;
  logic       awake;
  logic       start_conv;
  logic       start_cal;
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
  logic       borrow;
  logic [9:0] difference;

  // Calibration
  logic        cal;           // a calibration runs
  logic        cal_extra;     // the pair at code 0, after a search that kept no bit
  logic        cal_final;     // the final zero conversion, at the kept code and pedestal
  logic [6:0]  cal_bit;       // the search step's bit
  logic [6:0]  code;          // the search's code, the last pair kept
  logic [6:0]  trial;         // the pair's code
  logic        zero_take;     // third result cycle of a pair's zero conversion
  logic        pair_take;     // third result cycle of a pair's reference conversion
  logic        final_take;    // third result cycle of the final conversion
  logic        final_end;     // its fourth and last
  logic [9:0]  pair_zero;     // raw of the pair's zero conversion
  logic        pair_zero_ovf;
  logic        pair_ovf;      // either conversion of the pair overflowed

  // Serial arithmetic on the pair, least significant bit first, in three stages a bit apart
  logic        serial_run;    // stage 1 runs
  logic        serial_two;    // stage 2 runs
  logic        serial_three;  // stage 3 runs
  logic [3:0]  serial_bit;    // stage 1's bit
  logic [12:0] serial_a;      // raw(ref), shifted out as p = raw(ref) - raw(zero) - 900 comes in
  logic [12:0] serial_b;      // raw(zero), shifted out as n = -p comes in
  logic [12:0] serial_k;      // 900
  logic [12:0] serial_f;      // fast_miss
  logic [12:0] serial_s;      // slow_miss
  logic        borrow_d;      // stage 1: d = raw(ref) - raw(zero)
  logic        d_bit;
  logic        d_next;
  logic        borrow_p;      // stage 2: p = d - 900, n = -p
  logic        p_next;
  logic        n_next;
  logic        p_bit;
  logic        n_bit;
  logic        seen;          // a 1 in p below this bit
  logic        nonzero;       // p is not 0
  logic        carry_u;       // stage 3: u = fast_miss + n = fast_miss - p
  logic        borrow_v;      //          v = n - slow_miss
  logic        carry_w;       //          w = fast_miss + p
  logic        sign_u;        // the last bit of each, its sign once the pass is over
  logic        sign_v;
  logic        sign_w;

  logic        pair_judge;    // the cycle after the pass: judge the pair
  logic        pair_step;     // the next: the search takes its step
  logic        pair_set;      // the next: the trim takes the next pair's code
  logic        slow;          // the pair reads too slow
  logic [10:0] miss;          // its distance from 900, all ones for an overflow
  logic        keep_next;     // code + 1 nearer to 900 than code, after this step
  logic [10:0] slow_miss;     // the pair at code
  logic [9:0]  slow_zero;
  logic [10:0] fast_miss;     // the last pair that kept no bit, which is the pair at code + 1
  logic [9:0]  fast_zero;
  logic [6:0]  fast_code;
  logic        fast_valid;
  logic        keep_up;       // code + 1 is nearer to 900 than code
  logic [2:0]  decide;        // the three cycles that set the kept code and the pedestal
  logic [6:0]  kept;
  logic [9:0]  kept_zero;
  logic        kept_end;      // the kept code is 0 or 127
  logic [6:0]  kept_pedestal; // the pedestal that centres the kept code's zero count
  logic [6:0]  code_next;
  logic        search_done;
  logic        goes_extra;
  logic        centre_low;    // kept_zero - ZERO_TARGET below 0
  logic        centre_high;   // kept_zero - ZERO_TARGET above 127
  logic [6-ZERO_SHIFT:0] centre_mid;  // bits 6..3 of kept_zero - ZERO_TARGET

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
  // The trigger's detector runs from rst_n so that it also watches the two pipe cycles. A trigger
  // already high at the first edge after rst_n rises was held through reset and starts nothing.
  // One first seen high at the second edge, with the controller still in reset, sets MISSED at
  // release instead of starting a cycle late, because sel is not kept from that edge. A
  // calibration request held high through reset counts as a rising edge at release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig_last <= 1'b1;
      trig_rose <= 1'b0;
    end else begin
      trig_last <= trig;
      trig_rose <= trig && !trig_last;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cal_last <= 1'b0;
      released <= 1'b0;
    end else begin
      cal_last <= cal_req;
      released <= 1'b1;
    end
  end

  assign trig_lost = trig_rose && !released;

  // A calibration request wins over a trigger on the same edge, and the trigger is missed.
  assign trig_rise  = trig & ~trig_last;
  assign cal_rise   = cal_req & ~cal_last;
  assign awake      = (state != STATE_SLEEP);
  assign start_cal  = !awake && cal_rise;
  assign start_conv = !awake && trig_rise && !cal_rise;
  assign intrusion  = awake && (trig_rise || cal_rise || wr_trim || wr_zero || wr_pedestal);

  // The search converts without pedestal; the final zero conversion and a conversion on a
  // trigger take the register. Its decodes are flops, set long before the hold phase reads
  // them: the register is written only while asleep, and the calibration sets it and cal_final
  // early in the final conversion's sample phase.
  assign pedestal_cycles = (cal && !cal_final) ? '0 : pedestal;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pedestal_skip   <= 1'b0;
      pedestal_single <= 1'b0;
      pedestal_load   <= TIMER_WIDTH'(PEDESTAL_RESET) - 1'b1;
    end else begin
      pedestal_skip   <= (pedestal_cycles == '0);
      pedestal_single <= (pedestal_cycles == 7'd1);
      pedestal_load   <= TIMER_WIDTH'(pedestal_cycles) - 1'b1;
    end
  end

  // Sequence the phases
  // timer counts each phase down to 0, and timer_last is a flop that is high when it reads 0.
  // A calibration wakes once, then runs its conversions back to back, each sampling for
  // CAL_SAMPLE_CYCLES: zero and reference of each pair, then the final zero conversion.
  always_comb begin
    state_next      = state;
    timer_next      = timer - 1'b1;
    timer_last_next = (timer == TIMER_WIDTH'(1));
    source_next     = source;
    case (state)
      STATE_SLEEP: begin
        timer_next      = '0;
        timer_last_next = 1'b1;
        if (start_cal) begin
          state_next      = STATE_WAKE;
          timer_next      = WAKE_LOAD;
          timer_last_next = (WAKE_LOAD == '0);
          source_next     = SOURCE_ZERO;
        end else if (start_conv) begin
          state_next      = STATE_SAMPLE;
          timer_next      = WAKE_LOAD;
          timer_last_next = (WAKE_LOAD == '0);
          source_next     = sel;
        end
      end
      STATE_WAKE: begin
        if (timer_last) begin
          state_next      = STATE_SAMPLE;
          timer_next      = SAMPLE_LOAD;
          timer_last_next = (SAMPLE_LOAD == '0);
        end
      end
      STATE_SAMPLE: begin
        if (timer_last) begin
          state_next      = STATE_HOLD;
          timer_next      = HOLD_LOAD;
          timer_last_next = (HOLD_LOAD == '0);
        end
      end
      STATE_HOLD: begin
        if (timer_last) begin
          if (pedestal_skip) begin
            state_next      = STATE_COUNT;
            timer_next      = COUNT_LOAD;
            timer_last_next = (COUNT_LOAD == '0);
          end else begin
            state_next      = STATE_PEDESTAL;
            timer_next      = pedestal_load;
            timer_last_next = pedestal_single;
          end
        end
      end
      STATE_PEDESTAL: begin
        if (timer_last) begin
          state_next      = STATE_COUNT;
          timer_next      = COUNT_LOAD;
          timer_last_next = (COUNT_LOAD == '0);
        end
      end
      STATE_COUNT: begin
        if (timer_last) begin
          state_next      = STATE_RESULT;
          timer_next      = RESULT_LOAD;
          timer_last_next = (RESULT_LOAD == '0);
        end
      end
      STATE_RESULT: begin
        if (timer_last) begin
          if (cal && !cal_final) begin
            state_next      = STATE_SAMPLE;
            timer_next      = SAMPLE_LOAD;
            timer_last_next = (SAMPLE_LOAD == '0);
            source_next     = source_after;
          end else begin
            state_next      = STATE_SLEEP;
            timer_next      = '0;
            timer_last_next = 1'b1;
          end
        end
      end
      default: begin
        state_next      = STATE_SLEEP;
        timer_next      = '0;
        timer_last_next = 1'b1;
      end
    endcase
  end

  // The switches' decode, written out from the current state so that it stays shallow: the
  // phase that samples next and the source it samples.
  assign source_after  = (source == SOURCE_ZERO) ? SOURCE_REF : SOURCE_ZERO;
  assign sample_next   = ((state == STATE_SLEEP) && start_conv) ||
                         ((state == STATE_WAKE) && timer_last) ||
                         ((state == STATE_SAMPLE) && !timer_last) ||
                         ((state == STATE_RESULT) && timer_last && cal && !cal_final);
  assign sample_source = (state == STATE_SLEEP)  ? sel :
                         (state == STATE_RESULT) ? source_after : source;

  // Drive the analog controls from flops
  // The ramp is released and the latch armed at the end of the last hold cycle, whatever the
  // pedestal, so the count starts pedestal cycles after the release. The counter reads 0 until
  // the count starts, so an edge in the pedestal is latched as 0, and an edge already there at
  // the count's first edge is seen by started_high.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= STATE_SLEEP;
      timer        <= '0;
      timer_last   <= 1'b1;
      source       <= '0;
      result_cycle <= '0;
      pd           <= 1'b1;
      ramp_rst     <= 1'b1;
      s_sig        <= 1'b0;
      s_zero       <= 1'b0;
      s_ref        <= 1'b0;
      busy         <= 1'b0;
      latch_clear  <= 1'b1;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      timer_last   <= timer_last_next;
      source       <= source_next;
      result_cycle <= {result_cycle[RESULT_CYCLES-2:0], (state == STATE_COUNT) && timer_last};
      pd           <= (state_next == STATE_SLEEP);
      ramp_rst     <= (state_next == STATE_SLEEP) || (state_next == STATE_WAKE) ||
                      (state_next == STATE_SAMPLE) || (state_next == STATE_HOLD);
      s_zero       <= sample_next && (sample_source == SOURCE_ZERO);
      s_ref        <= sample_next && (sample_source == SOURCE_REF);
      s_sig        <= sample_next && (sample_source != SOURCE_ZERO) &&
                      (sample_source != SOURCE_REF);
      busy         <= (state_next != STATE_SLEEP);
      latch_clear  <= (state_next == STATE_SLEEP) || (state_next == STATE_WAKE) ||
                      (state_next == STATE_SAMPLE) || (state_next == STATE_HOLD);
    end
  end

  // Count in Gray code
  assign gray_clear  = (state != STATE_COUNT);
  assign gray_enable = (state == STATE_COUNT) && !timer_last;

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
  // edge, so an edge after the window never counts. raw is loaded at the end of the second
  // result cycle and result at the end of the fourth, so the subtraction has two cycles. A
  // calibration conversion loads raw and ovf only.
  assign {borrow, difference} = {1'b0, raw} - {1'b0, zero};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      raw    <= '0;
      ovf    <= 1'b0;
      result <= '0;
      done   <= 1'b0;
    end else begin
      if (result_cycle[1]) begin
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

      if (result_cycle[3] && !cal) begin
        result <= borrow ? '0 : difference;
        done   <= 1'b1;
      end else if (start_conv || start_cal) begin
        done <= 1'b0;
      end
    end
  end

  // Search the trim code
  // Each step converts zero and reference at code | bit and keeps the bit when the pair reads
  // too slow: an overflow in either, or more than 900 counts between them. A kept bit makes the
  // trial the new code, so at the end code is the last pair kept and code + 1 the last pair not
  // kept. Both have been converted, except code 0, which no step tries and which one more pair
  // converts (code + 1 = 128 does not exist). The nearer of the two to 900 is kept, the lower on
  // a tie.
  //
  // The pair's arithmetic runs bit-serially, so that no carry chain is longer than a bit. It is
  // loaded in the reference conversion's third result cycle, and 15 cycles later (three stages
  // over 13 bits) it holds p = raw(ref) - raw(zero) - 900, n = -p and the signs of
  // fast_miss - p, n - slow_miss and fast_miss + p. The pair is judged in the next conversion's
  // 15th sample cycle and the step taken in its 16th. Each step also decides between the pair
  // it has just converted and the kept pair on the other side of 900, so once the search is
  // over the kept code and its pedestal follow in three cycles.
  assign zero_take  = cal && result_cycle[2] && !cal_final && (source == SOURCE_ZERO);
  assign pair_take  = cal && result_cycle[2] && (source == SOURCE_REF);
  assign final_take = cal && result_cycle[2] && cal_final;
  assign final_end  = cal && result_cycle[3] && cal_final;

  assign trial       = cal_extra ? code : (code | cal_bit);
  assign code_next   = (slow && !cal_extra) ? trial : code;
  assign search_done = cal_extra || cal_bit[0];
  assign goes_extra  = cal_bit[0] && !cal_extra && !slow && (code == '0);

  // One bit of each quantity
  assign d_next = serial_a[0] ^ serial_b[0] ^ borrow_d;
  assign p_next = d_bit ^ serial_k[0] ^ borrow_p;
  assign n_next = p_next ^ seen;

  // The kept zero count less ZERO_TARGET, clamped to 0..127
  assign centre_low  = (kept_zero[9:ZERO_SHIFT] == '0);
  assign centre_high = (kept_zero[9:ZERO_SHIFT] >
                        (10-ZERO_SHIFT)'((128 + ZERO_TARGET - 1) >> ZERO_SHIFT));
  assign centre_mid  = kept_zero[6:ZERO_SHIFT] - 1'b1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cal           <= 1'b0;
      cal_extra     <= 1'b0;
      cal_final     <= 1'b0;
      cal_bit       <= CAL_FIRST;
      code          <= '0;
      pair_zero     <= '0;
      pair_zero_ovf <= 1'b0;
      pair_ovf      <= 1'b0;
      serial_run    <= 1'b0;
      serial_two    <= 1'b0;
      serial_three  <= 1'b0;
      serial_bit    <= '0;
      serial_a      <= '0;
      serial_b      <= '0;
      serial_k      <= '0;
      serial_f      <= '0;
      serial_s      <= '0;
      borrow_d      <= 1'b0;
      d_bit         <= 1'b0;
      borrow_p      <= 1'b0;
      p_bit         <= 1'b0;
      n_bit         <= 1'b0;
      seen          <= 1'b0;
      nonzero       <= 1'b0;
      carry_u       <= 1'b0;
      borrow_v      <= 1'b0;
      carry_w       <= 1'b0;
      sign_u        <= 1'b0;
      sign_v        <= 1'b0;
      sign_w        <= 1'b0;
      pair_judge    <= 1'b0;
      pair_step     <= 1'b0;
      pair_set      <= 1'b0;
      slow          <= 1'b0;
      miss          <= '0;
      keep_next     <= 1'b0;
      slow_miss     <= '1;
      slow_zero     <= '0;
      fast_miss     <= '1;
      fast_zero     <= '0;
      fast_code     <= '0;
      fast_valid    <= 1'b0;
      keep_up       <= 1'b0;
      decide        <= '0;
      kept          <= '0;
      kept_zero     <= '0;
      kept_end      <= 1'b0;
      kept_pedestal <= '0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (start_cal) begin
      cal        <= 1'b1;
      cal_extra  <= 1'b0;
      cal_final  <= 1'b0;
      cal_bit    <= CAL_FIRST;
      code       <= '0;
      serial_run <= 1'b0;
      serial_two <= 1'b0;
      serial_three <= 1'b0;
      pair_judge <= 1'b0;
      pair_step  <= 1'b0;
      pair_set   <= 1'b0;
      slow_miss  <= '1;
      fast_miss  <= '1;
      fast_valid <= 1'b0;
      keep_up    <= 1'b0;
      decide     <= '0;
      kept_end   <= 1'b0;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      // The pair's counts
      if (zero_take) begin
        pair_zero     <= raw;
        pair_zero_ovf <= ovf;
      end

      // The serial pass
      // Stage 1 takes bits 0..12 of raw(ref) and raw(zero), stage 2 the same bit of d a cycle
      // later and stage 3 the same bit of p and n a cycle after that. serial_a and serial_b
      // shift through stages 1 and 2, so they end holding p and n.
      if (pair_take) begin
        pair_ovf   <= ovf || pair_zero_ovf;
        serial_run <= 1'b1;
        serial_bit <= '0;
        serial_a   <= {3'b000, raw};
        serial_b   <= {3'b000, pair_zero};
        serial_k   <= CAL_TARGET;
        serial_f   <= {2'b00, fast_miss};
        serial_s   <= {2'b00, slow_miss};
        borrow_d   <= 1'b0;
        borrow_p   <= 1'b0;
        seen       <= 1'b0;
        nonzero    <= 1'b0;
        carry_u    <= 1'b0;
        borrow_v   <= 1'b0;
        carry_w    <= 1'b0;
      end else begin
        serial_two   <= serial_run;
        serial_three <= serial_two;
        if (serial_run) begin
          d_bit      <= d_next;
          borrow_d   <= (!serial_a[0] && serial_b[0]) ||
                        (!(serial_a[0] ^ serial_b[0]) && borrow_d);
          serial_bit <= serial_bit + 1'b1;
          serial_run <= (serial_bit != 4'd12);
        end
        if (serial_run || serial_two) begin
          serial_a <= {p_next, serial_a[12:1]};
          serial_b <= {n_next, serial_b[12:1]};
        end
        if (serial_two) begin
          p_bit    <= p_next;
          n_bit    <= n_next;
          borrow_p <= (!d_bit && serial_k[0]) || (!(d_bit ^ serial_k[0]) && borrow_p);
          seen     <= seen || p_next;
          nonzero  <= nonzero || p_next;
          serial_k <= {1'b0, serial_k[12:1]};
        end
        if (serial_three) begin
          sign_u   <= serial_f[0] ^ n_bit ^ carry_u;
          carry_u  <= (serial_f[0] && n_bit) || ((serial_f[0] ^ n_bit) && carry_u);
          sign_v   <= n_bit ^ serial_s[0] ^ borrow_v;
          borrow_v <= (!n_bit && serial_s[0]) || (!(n_bit ^ serial_s[0]) && borrow_v);
          sign_w   <= serial_f[0] ^ p_bit ^ carry_w;
          carry_w  <= (serial_f[0] && p_bit) || ((serial_f[0] ^ p_bit) && carry_w);
          serial_f <= {1'b0, serial_f[12:1]};
          serial_s <= {1'b0, serial_s[12:1]};
        end
      end
      pair_judge <= serial_three && !serial_two;
      pair_step  <= pair_judge;
      pair_set   <= pair_step;

      // Judge the pair: p in serial_a, n = -p in serial_b
      if (pair_judge) begin
        slow <= pair_ovf || (!serial_a[12] && nonzero);
        miss <= pair_ovf ? '1 : (serial_a[12] ? serial_b[10:0] : serial_a[10:0]);
        if (cal_extra) begin
          keep_next <= pair_ovf || (serial_a[12] ? sign_w : sign_u);
        end else if (pair_ovf) begin
          keep_next <= fast_valid;
        end else if (!serial_a[12] && nonzero) begin
          keep_next <= sign_u;
        end else begin
          keep_next <= sign_v;
        end
      end

      // Take the step
      if (pair_step) begin
        if (cal_extra || slow) begin
          slow_miss <= miss;
          slow_zero <= pair_zero;
        end else begin
          fast_miss  <= miss;
          fast_zero  <= pair_zero;
          fast_code  <= trial;
          fast_valid <= 1'b1;
        end
        keep_up <= keep_next;
        code    <= code_next;
        cal_bit <= cal_bit >> 1;
        if (goes_extra) begin
          cal_extra <= 1'b1;
        end else if (search_done) begin
          cal_final <= 1'b1;
        end
      end

      // The kept code, then its pedestal, in the final conversion's sample phase
      decide <= {decide[1:0], pair_step && search_done && !goes_extra};
      if (decide[0]) begin
        kept      <= keep_up ? fast_code : code;
        kept_zero <= keep_up ? fast_zero : slow_zero;
      end
      if (decide[1]) begin
        kept_end <= (kept == '0) || (kept == CAL_TOP);
        if (centre_low) begin
          kept_pedestal <= '0;
        end else if (centre_high) begin
          kept_pedestal <= CAL_TOP;
        end else begin
          kept_pedestal <= {centre_mid, kept_zero[ZERO_SHIFT-1:0]};
        end
      end

      // End of the final conversion
      if (final_end) begin
        cal      <= 1'b0;
        cal_done <= 1'b1;
        cal_fail <= kept_end || (zero == '0);
      end
    end
  end

  // Write the registers while asleep; the calibration drives trim, pedestal and zero
  // The trim takes the first trial at the calibration's start, each later trial from the 18th
  // sample cycle of its pair's zero conversion (49 cycles before the ramp's release), and the
  // kept code from the 20th sample cycle of the final conversion (47 cycles before), with the
  // pedestal that centres the kept code's zero count on ZERO_TARGET.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim     <= TRIM_RESET;
      zero     <= '0;
      pedestal <= PEDESTAL_RESET;
    end else if (!awake) begin
      if (wr_trim) begin
        trim <= trim_in;
      end
      if (wr_zero) begin
        zero <= zero_in;
      end
      if (wr_pedestal) begin
        pedestal <= pedestal_in;
      end
      if (start_cal) begin
        trim <= CAL_FIRST;
      end
    end else if (cal) begin
      if (pair_set && !cal_final) begin
        trim <= trial;
      end
      if (decide[2]) begin
        trim     <= kept;
        pedestal <= kept_pedestal;
      end
      if (final_take) begin
        zero <= raw;
      end
    end
  end

  // Flag requests that arrive while awake, a trigger lost to the reset pipe, and a trigger on the
  // edge that starts a calibration
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      missed <= 1'b0;
    end else if (start_conv || start_cal) begin
      missed <= start_cal && (trig_rise || trig_lost);
    end else if (intrusion || trig_lost) begin
      missed <= 1'b1;
    end
  end

endmodule
