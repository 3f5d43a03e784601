// Overload flag for a full-scale code held CYCLES consecutive cycles
//
// We count the length of the current run of one full-scale code (all ones or all
// zeros), saturating at CYCLES. The flag rises with the sample that completes CYCLES
// equal full-scale codes and falls with the first sample that breaks the run. A jump
// from one full-scale code straight to the other starts a new run at one.
`timescale 1ns / 1ps

module overload_detector #(
  parameter int CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] thermometer,
  output logic       overload
);

  localparam int WIDTH = $clog2(CYCLES + 1);

  logic [WIDTH-1:0] run_length, next_length;
  logic             run_high, high, full_scale;

  // next run length
  always_comb begin
    high       = thermometer == 3'b111;
    full_scale = high || thermometer == 3'b000;

    if (!full_scale)
      next_length = '0;
    else if (run_length == '0 || high != run_high)
      next_length = WIDTH'(1);
    else if (run_length == WIDTH'(CYCLES))
      next_length = run_length;
    else
      next_length = run_length + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_length <= '0;
      run_high   <= 1'b0;
      overload   <= 1'b0;
    end else begin
      run_length <= next_length;
      run_high   <= high;
      overload   <= next_length == WIDTH'(CYCLES);
    end
  end

endmodule
