// DOUT source that ends the simulation after 20 cycles, before the bench is done
`timescale 1ns / 1ps

module stopping_source (
  input  logic       clk,
  output logic [2:0] dout
);

  int edges = 0;

  always @(negedge clk) begin
    dout <= 3'b011;
    edges++;
    if (edges == 20)
      $finish;
  end

endmodule
