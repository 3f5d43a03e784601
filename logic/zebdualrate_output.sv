// Output logic of zebdualrate after DOUT
//
// DOUT moves after the falling edge of clk, so we capture it on the rising edge half a
// period later. The thermometer code is decoded to its count of ones and registered with
// a bubble flag, and an overload flag marks OVERLOAD_CYCLES equal full-scale codes in a
// row. rst_n clears every register at once and is released through a synchronizer.
`timescale 1ns / 1ps

module zebdualrate_output #(
  parameter int OVERLOAD_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] dout,
  output logic [1:0] code,
  output logic       bubble,
  output logic       overload
);

  logic       rst_sync_n;
  logic [1:0] ones;
  logic       is_bubble;

  reset_synchronizer reset_sync (
    .clk       (clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  thermometer_encoder encoder (
    .thermometer(dout),
    .ones       (ones),
    .bubble     (is_bubble)
  );

  // output register
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code   <= 2'd0;
      bubble <= 1'b0;
    end else begin
      code   <= ones;
      bubble <= is_bubble;
    end
  end

  overload_detector #(
    .CYCLES(OVERLOAD_CYCLES)
  ) overload_flag (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .thermometer(dout),
    .overload   (overload)
  );

endmodule
