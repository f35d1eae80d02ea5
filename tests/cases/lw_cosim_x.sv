// Controller wrapper with one data bit unknown

`timescale 1ns / 1ps

module lw_cosim_x (
  input  logic [27:0] spice_in,
  output logic [27:0] spice_out
);

  logic [27:0] word;

  lw_cosim cosim (
    .spice_in (spice_in),
    .spice_out(word)
  );

  // Force data bit 3 unknown, as a broken build would leave it
  assign spice_out = {word[27:4], 1'bx, word[2:0]};

endmodule
