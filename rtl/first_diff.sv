// Position first difference
// Steps advanced since the previous sample, modulo 56.
`timescale 1ns/1ps
module first_diff (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sample_valid,
  input  logic [5:0] position,
  output logic [5:0] previous,
  output logic [5:0] advance,
  output logic       advance_valid
);

  // difference modulo 56
  logic [6:0] difference;
  logic [5:0] wrapped;
  assign difference = {1'b0, position} - {1'b0, previous};
  assign wrapped = difference[6] ? difference[5:0] + 6'd56 : difference[5:0];

  logic have_previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous      <= 6'd0;
      advance       <= 6'd0;
      have_previous <= 1'b0;
      advance_valid <= 1'b0;
    end else if (sample_valid) begin
      previous      <= position;
      advance       <= wrapped;
      have_previous <= 1'b1;
      advance_valid <= have_previous;
    end
  end

endmodule
