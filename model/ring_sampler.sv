// Ring sampler
// The sampler word of one ring at each rising clock edge, from the ring's position in steps.
`timescale 1ns/1ps
module ring_sampler #(
  parameter real    CLK_TO_Q_NS = 1.0,
  parameter int     SEED = 1
) (
  input  logic        clk,
  // ring position in steps, 14 a cycle; node 0 rises at 1 + 14 k
  input  real         phase,
  // round count's settling after node 0's rise (C) and fall (D), in steps
  input  real         delay_c,
  input  real         delay_d,
  // half-widths of the mid-transition windows, in steps, where a bit reads at random
  input  real         node_window,
  input  real         count_window,
  // round count at phase 0
  input  logic [1:0]  count_start,
  output logic [10:0] q
);

  bit [31:0] state = 32'h9e3779b9 ^ SEED;

  function automatic bit coin();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state[16];
  endfunction

  function automatic real wrap14(input real x);
    return x - 14.0 * $floor(x / 14.0);
  endfunction

  // a 2-bit count that steps at 14 k + edge, random within window of each step
  function automatic logic [1:0] count_bits(input real x, input real window);
    logic [1:0] ahead, behind, word;
    word   = 2'(longint'($floor(x / 14.0))) + count_start;
    ahead  = 2'(longint'($floor((x - window) / 14.0))) + count_start;
    behind = 2'(longint'($floor((x + window) / 14.0))) + count_start;
    if (ahead != behind)
      for (int k = 0; k < 2; k++) if (ahead[k] != behind[k]) word[k] = coin();
    return word;
  endfunction

  // word at the sampling instant
  function automatic logic [10:0] word_at(input real t);
    logic [10:0] word;
    real x;
    logic level;
    for (int k = 0; k < 7; k++) begin
      // x is 0 at node k's rise and 7 at its fall
      x = wrap14(t - real'(k + 1));
      level = (x < 7.0);
      if (x < node_window || x > 14.0 - node_window || (x > 7.0 - node_window && x < 7.0 + node_window))
        level = coin();
      word[k] = level ^ k[0];
    end
    word[8:7]  = count_bits(t - 1.0 - delay_c, count_window);
    word[10:9] = count_bits(t - 8.0 - delay_d, count_window);
    return word;
  endfunction

  initial q = '0;

  always @(posedge clk) q <= #(CLK_TO_Q_NS) word_at(phase);

endmodule
