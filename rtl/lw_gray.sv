// Gray counter

`timescale 1ns / 1ps

module lw_gray #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             enable,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // Keep the Gray word in its own flops so that an asynchronous reader sees one bit move
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else if (clear) begin
      count <= '0;
      gray  <= '0;
    end else if (enable) begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
