// Ring phase decode
// One ring's sample word to its position modulo 56 (14 steps a cycle, 4 cycles), and whether the
// word is a state that a running ring can be in.
// q[6:0] ring node levels, q[8:7] round count C, q[10:9] count D taken at node 0's fall.
`timescale 1ns/1ps
module phase_decode (
  input  logic [10:0] q,
  output logic [5:0]  position,
  output logic        doubtful
);

  // node levels against the reset pattern
  logic [6:0] changed;
  assign changed = q[6:0] ^ 7'b0101010;

  // steps since the reset pattern
  logic [2:0] count;
  assign count = ((3'(changed[0]) + 3'(changed[1])) + (3'(changed[2]) + 3'(changed[3])))
               + ((3'(changed[4]) + 3'(changed[5])) + 3'(changed[6]));

  // A ring's edge runs from node 0 to node 6, so the changed nodes are 0 to k-1 (rising half) or
  // k to 6 (falling half): read from node 0 to node 6 they switch value at most once. A node
  // caught mid-transition sits where they switch and keeps the word a ring state; a word with
  // more switches comes from samplers that did not see a running ring (nodes of a starved ring
  // near each other's levels) and its position means nothing.
  logic [5:0] switches;
  assign switches = changed[5:0] ^ changed[6:1];
  assign doubtful = (switches & (switches - 6'd1)) != 6'd0;

  // phase within the cycle, 0..13
  logic [3:0] phase;
  assign phase = changed[0]     ? {1'b0, count}
               : (count == 3'd0) ? 4'd0
               :                   4'd14 - {1'b0, count};

  // steps since node 0 rose, 0..13
  logic [3:0] since_rise;
  assign since_rise = (phase == 4'd0) ? 4'd13 : phase - 4'd1;

  // round count, read away from the edges at which it changes
  // C and D settle within 4 steps of their edges at every corner and change again no sooner than
  // 2 steps after the next edge, so C is read 6 to 12 steps after the rise and D elsewhere.
  logic [1:0] count_c, count_d, round;
  assign count_c = q[8:7];
  assign count_d = q[10:9];
  assign round = (since_rise >= 4'd6 && since_rise <= 4'd12) ? count_c
               : (since_rise == 4'd13)                       ? count_d
               :                                               count_d + 2'd1;

  // 14 round + since_rise, at most 55
  assign position = 6'd14 * {4'd0, round} + {2'd0, since_rise};

endmodule
