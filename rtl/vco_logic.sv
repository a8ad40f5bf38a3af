// Ring pair logic
// Decodes both rings' sample words, takes each ring's advance and subtracts B from A.
// The words are registered on CLK's falling edge: the samplers resolve on the rising edge and
// are settled by then, and the logic's clock tree stays away from the sampling instant.
`timescale 1ns/1ps
module vco_logic #(
  parameter int ADV_MIN = 6,
  parameter int ADV_MAX = 34
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [10:0] qa,
  input  logic [10:0] qb,
  output logic [7:0]  d,
  output logic [7:0]  s,
  output logic        ovr,
  output logic        valid
);

  // sample registers
  logic [10:0] sample_a, sample_b;
  logic        sample_valid;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_a     <= 11'd0;
      sample_b     <= 11'd0;
      sample_valid <= 1'b0;
    end else begin
      sample_a     <= qa;
      sample_b     <= qb;
      sample_valid <= 1'b1;
    end
  end

  // positions
  logic [5:0] position_a, position_b;
  phase_decode decode_a (.q(sample_a), .position(position_a));
  phase_decode decode_b (.q(sample_b), .position(position_b));

  // advances
  logic [5:0] previous_a, previous_b, adv_a, adv_b;
  logic       advance_valid_a, advance_valid_b;
  first_diff difference_a (
    .clk, .rst_n, .sample_valid, .position(position_a),
    .previous(previous_a), .advance(adv_a), .advance_valid(advance_valid_a)
  );
  first_diff difference_b (
    .clk, .rst_n, .sample_valid, .position(position_b),
    .previous(previous_b), .advance(adv_b), .advance_valid(advance_valid_b)
  );

  // difference and sum
  logic [7:0] d_next, s_next;
  ring_sub subtract (.advance_a(adv_a), .advance_b(adv_b), .d(d_next), .s(s_next));

  // range flag
  logic out_of_range;
  assign out_of_range = (adv_a < ADV_MIN) || (adv_a > ADV_MAX)
                     || (adv_b < ADV_MIN) || (adv_b > ADV_MAX);

  // output registers
  // d is never held: ovr only flags the sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d     <= 8'd0;
      s     <= 8'd0;
      ovr   <= 1'b0;
      valid <= 1'b0;
    end else begin
      d     <= d_next;
      s     <= s_next;
      ovr   <= advance_valid_a && out_of_range;
      valid <= advance_valid_a && advance_valid_b;
    end
  end

endmodule
