// DOUT source that does not compile: the semicolon after the port list is missing
`timescale 1ns / 1ps

module broken_source (
  input  logic       clk,
  output logic [2:0] dout
)

  always @(negedge clk)
    dout <= 3'b011;

endmodule
