// Ring advance difference
// d is the signal (A - B), s the common-mode monitor (A + B).
`timescale 1ns/1ps
module ring_sub (
  input  logic [5:0] advance_a,
  input  logic [5:0] advance_b,
  output logic [7:0] d,
  output logic [7:0] s
);

  assign d = {2'b00, advance_a} - {2'b00, advance_b};
  assign s = {2'b00, advance_a} + {2'b00, advance_b};

endmodule
