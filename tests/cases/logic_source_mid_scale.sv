// DOUT source that holds the code 001, so it makes no bubble and no full-scale run
`timescale 1ns / 1ps

module mid_scale_source (
  input  logic       clk,
  output logic [2:0] dout
);

  always @(negedge clk)
    dout <= 3'b001;

endmodule
