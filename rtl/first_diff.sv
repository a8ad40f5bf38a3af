// Position first difference
// Steps advanced since the previous sample, from the positions modulo 56, as a signed number:
// a difference of 56 - BACKWARD or more is a ring that went back (a stopped ring whose node
// jitters across its threshold reads -1), never a large advance.
`timescale 1ns/1ps
module first_diff #(
  parameter int BACKWARD = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              sample_valid,
  input  logic [5:0]        position,
  input  logic              doubtful,
  output logic [5:0]        previous,
  output logic signed [6:0] advance,
  output logic              advance_doubtful,
  output logic              advance_valid
);

  // difference modulo 56, then below zero where it is within BACKWARD of 56
  logic [6:0] difference;
  logic [5:0] wrapped;
  logic signed [6:0] signed_advance;
  assign difference = {1'b0, position} - {1'b0, previous};
  assign wrapped = difference[6] ? difference[5:0] + 6'd56 : difference[5:0];
  assign signed_advance = (wrapped >= 6'(56 - BACKWARD)) ? $signed({1'b0, wrapped}) - 7'sd56
                                                         : $signed({1'b0, wrapped});

  logic have_previous, previous_doubtful;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous          <= 6'd0;
      previous_doubtful <= 1'b0;
      advance           <= 7'sd0;
      advance_doubtful  <= 1'b0;
      have_previous     <= 1'b0;
      advance_valid     <= 1'b0;
    end else if (sample_valid) begin
      previous          <= position;
      previous_doubtful <= doubtful;
      advance           <= signed_advance;
      advance_doubtful  <= doubtful || previous_doubtful;
      have_previous     <= 1'b1;
      advance_valid     <= have_previous;
    end
  end

endmodule
