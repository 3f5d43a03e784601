// DOUT stimulus of logic_tb: random codes with bubbles, and full-scale runs
`timescale 1ns / 1ps

module dout_stimulus (
  input  logic       clk,
  output logic [2:0] dout
);

  logic [31:0] state;
  int          remaining;
  logic        in_run;
  logic [2:0]  run_code;

  // xorshift32, so the stream is the same in every simulator
  function automatic logic [31:0] advance(input logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  // Run lengths cluster around the overload threshold of 8.
  function automatic int run_length(input logic [3:0] pick);
    case (pick)
      4'd0:    return 1;
      4'd1:    return 2;
      4'd2:    return 3;
      4'd3:    return 5;
      4'd4:    return 6;
      4'd5,
      4'd6,
      4'd7:    return 7;
      4'd8,
      4'd9,
      4'd10:   return 8;
      4'd11,
      4'd12:   return 9;
      4'd13:   return 10;
      4'd14:   return 13;
      default: return 20;
    endcase
  endfunction

  // a quarter bubbles
  function automatic logic [2:0] random_code(input logic [5:0] pick);
    if (pick[1:0] == 2'd0)
      case (pick[3:2])
        2'd0:    return 3'b010;
        2'd1:    return 3'b100;
        2'd2:    return 3'b101;
        default: return 3'b110;
      endcase
    else
      case (pick[5:4])
        2'd0:    return 3'b000;
        2'd1:    return 3'b001;
        2'd2:    return 3'b011;
        default: return 3'b111;
      endcase
  endfunction

  initial begin
    if (!$value$plusargs("stimulus_seed=%d", state))
      state = 32'h2545f491;
    // xorshift never leaves a zero state
    if (state == 0)
      state = 32'h2545f491;
    remaining = 0;
    in_run    = 1'b0;
    run_code  = 3'b000;
  end

  always @(negedge clk) begin
    // next segment
    if (remaining == 0) begin
      state = advance(state);
      in_run = state[0];
      if (in_run) begin
        remaining = run_length(state[4:1]);
        run_code  = state[5] ? 3'b111 : 3'b000;
      end else begin
        remaining = 1 + state[7:6] + state[8];
      end
    end

    state = advance(state);
    dout <= in_run ? run_code : random_code(state[5:0]);
    remaining = remaining - 1;
  end

endmodule
