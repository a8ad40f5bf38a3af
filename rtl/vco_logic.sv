// Ring pair logic
// Decodes both rings' sample words, takes each ring's advance and subtracts B from A. ovr flags a
// sample whose advance on either ring leaves ADV_MIN..ADV_MAX steps, is below zero, or comes from
// a word that no running ring gives; d is never held.
// The words are registered on CLK's falling edge: the samplers resolve on the rising edge and
// are settled by then, and the logic's clock tree stays away from the sampling instant.
`timescale 1ns/1ps
module vco_logic #(
  // in-range advance, steps a sample (14 f / 50 MHz), derived at the range flag below
  parameter int ADV_MIN = 2,
  parameter int ADV_MAX = 36,
  // a difference within BACKWARD of 56 reads as a ring that went back
  parameter int BACKWARD = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [10:0] qa,
  input  logic [10:0] qb,
  output logic signed [7:0] d,
  output logic signed [7:0] s,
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
  logic       doubtful_a, doubtful_b;
  phase_decode decode_a (.q(sample_a), .position(position_a), .doubtful(doubtful_a));
  phase_decode decode_b (.q(sample_b), .position(position_b), .doubtful(doubtful_b));

  // advances
  logic [5:0]        previous_a, previous_b;
  logic signed [6:0] adv_a, adv_b;
  logic              advance_doubtful_a, advance_doubtful_b;
  logic              advance_valid_a, advance_valid_b;
  first_diff #(.BACKWARD(BACKWARD)) difference_a (
    .clk, .rst_n, .sample_valid, .position(position_a), .doubtful(doubtful_a),
    .previous(previous_a), .advance(adv_a), .advance_doubtful(advance_doubtful_a),
    .advance_valid(advance_valid_a)
  );
  first_diff #(.BACKWARD(BACKWARD)) difference_b (
    .clk, .rst_n, .sample_valid, .position(position_b), .doubtful(doubtful_b),
    .previous(previous_b), .advance(adv_b), .advance_doubtful(advance_doubtful_b),
    .advance_valid(advance_valid_b)
  );

  // difference and sum
  logic signed [7:0] d_next, s_next;
  ring_sub subtract (.advance_a(adv_a), .advance_b(adv_b), .d(d_next), .s(s_next));

  // range flag
  localparam logic signed [6:0] LOW = 7'(ADV_MIN);
  localparam logic signed [6:0] HIGH = 7'(ADV_MAX);
  logic out_of_range;
  // The window holds every ring's advance inside +-FS with margin at every corner. The slowest
  // ring inside +-FS runs at 15.0 MHz (ss_cold at -FS, tuning-curve run of ci8): 4.2 steps a
  // sample, which the samplers read as 3 to 5 (steps run of ci8, replayed). The fastest runs at
  // 122.5 MHz (ff_cold_low, a crossed corner, at +FS in the model's fit of run crossed_model):
  // 34.3 steps, read up to 35, as ff_hot's 31.9-step ring read up to 33 (steps run of ci8). The
  // ten mismatch samples at tt lie within 28.8 to 106.9 MHz. So two steps separate each end's
  // readings from the first flagged advance, 1 and 37. A ring below ADV_MIN is slower than any
  // in-range ring (stopped, starting, or starved past -FS) and one below zero went back; both
  // are flagged.
  assign out_of_range = (adv_a < LOW) || (adv_a > HIGH)
                     || (adv_b < LOW) || (adv_b > HIGH)
                     || advance_doubtful_a || advance_doubtful_b;

  // output registers
  // d is never held: ovr only flags the sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d     <= 8'sd0;
      s     <= 8'sd0;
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
