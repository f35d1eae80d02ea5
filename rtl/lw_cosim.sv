// Controller wrapper for d_cosim

`timescale 1ns / 1ps

module lw_cosim (
  input  logic [27:0] spice_in,
  output logic [27:0] spice_out
);

  logic        clk = 1'b0;
  logic [27:0] known;
  logic [1:0]  read_sel;
  logic [9:0]  word_in;
  logic [9:0]  data;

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

  // Run the 250 MHz clock here
  // ngspice then takes a time point only when an output moves, never at each clock edge.
  always #2 clk = ~clk;

  // Read unknown and floating bridge inputs as low
  // An input crossing an adc_bridge's threshold band arrives as 0, x, 1, and 0 to x is already a
  // rising edge in Verilog.
  always_comb begin
    for (int i = 0; i < 28; i++) begin
      known[i] = (spice_in[i] === 1'b1);
    end
  end

  // Input vector, from the top:
  // {rst_n, trig, sel[1:0], cal_req, cmp, wr_trim, trim_in[6:0], wr_zero, wr_pedestal,
  //  word_in[9:0], read_sel[1:0]}
  // word_in carries the value of both word writes: all ten bits for ZERO, the low seven for the
  // pedestal.
  assign word_in  = known[11:2];
  assign read_sel = known[1:0];

  lw_ctrl ctrl (
    .clk        (clk),
    .rst_n      (known[27]),
    .trig       (known[26]),
    .sel        (known[25:24]),
    .cal_req    (known[23]),
    .cmp        (known[22]),
    .wr_trim    (known[21]),
    .trim_in    (known[20:14]),
    .wr_zero    (known[13]),
    .zero_in    (word_in),
    .wr_pedestal(known[12]),
    .pedestal_in(word_in[6:0]),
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

  // Select the word on the data field
  // The ivlng shim carries at most 32 bits a port, so the three 10-bit words and the pedestal
  // share one field. trim has its own bits in the output vector.
  always_comb begin
    case (read_sel)
      2'd0:    data = result;
      2'd1:    data = raw;
      2'd2:    data = zero;
      default: data = {3'b000, pedestal};
    endcase
  end

  assign spice_out = {pd, ramp_rst, s_sig, s_zero, s_ref, trim,
                      done, busy, ovf, missed, cal_done, cal_fail, data};

endmodule
