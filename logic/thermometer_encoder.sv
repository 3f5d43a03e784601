// Thermometer code of the quantizer to its count of ones, with a bubble flag
`timescale 1ns / 1ps

module thermometer_encoder (
  input  logic [2:0] thermometer,
  output logic [1:0] ones,
  output logic       bubble
);

  // A bubble still decodes to its count of ones, because that is how many DAC and
  // direct-path units the loop fed back for it.
  always_comb begin
    case (thermometer)
      3'b000:  {ones, bubble} = {2'd0, 1'b0};
      3'b001:  {ones, bubble} = {2'd1, 1'b0};
      3'b011:  {ones, bubble} = {2'd2, 1'b0};
      3'b111:  {ones, bubble} = {2'd3, 1'b0};
      3'b010,
      3'b100:  {ones, bubble} = {2'd1, 1'b1};
      3'b101,
      3'b110:  {ones, bubble} = {2'd2, 1'b1};
      default: {ones, bubble} = 'x;
    endcase
  end

endmodule
