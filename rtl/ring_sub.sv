// Ring advance difference
// d is the signal (A - B), s the common-mode monitor (A + B), both signed.
`timescale 1ns/1ps
module ring_sub (
  input  logic signed [6:0] advance_a,
  input  logic signed [6:0] advance_b,
  output logic signed [7:0] d,
  output logic signed [7:0] s
);

  // sign-extended to 8 bits: A - B lies within -55..55 and A + B within -16..94
  logic signed [7:0] a, b;
  assign a = {advance_a[6], advance_a};
  assign b = {advance_b[6], advance_b};
  assign d = a - b;
  assign s = a + b;

endmodule
