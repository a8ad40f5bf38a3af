// Logic reset test
// The ring pair logic, as RTL or as its gate-level netlist, starts with unknown reset and words.
// From the assertion of reset on, through its release and the samples that follow, every output
// (d, s, ovr, valid) must be known. The words are unknown before and during reset, and random
// known words after it: ring states at random positions, and words that no running ring gives.
// A second reset, in mid-stream, again with unknown words while it lasts. Fixed seed.
// Prints "logic_reset: N checks, N unknown outputs, N valid samples, N changes of d", the last two
// to show that the logic ran.
`timescale 1ns/1ps
module logic_reset;

  localparam real HALF_NS = 10.0;
  localparam int  SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [10:0] qa = 'x, qb = 'x;
  wire  [7:0] d, s;
  wire  ovr, valid;

  vco_logic dut (.clk(clk), .rst_n(rst_n), .qa(qa), .qb(qb), .d(d), .s(s), .ovr(ovr), .valid(valid));

  initial begin
    #(HALF_NS);
    forever #(HALF_NS) clk = ~clk;
  end

  bit [31:0] state = 32'h68e31da4;
  function automatic logic [31:0] random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  // Ring state at a position (0..55): node levels, round count C and its copy D taken at node
  // 0's fall; or, one word in four, random bits
  function automatic logic [10:0] word();
    logic [31:0] draw;
    int position, round, since_rise, phase;
    logic [6:0] changed;
    logic [1:0] count_d;
    draw = random();
    if (draw[1:0] == 2'd0) return draw[20:10];
    position = (draw >> 2) % 56;
    round = position / 14;
    since_rise = position % 14;
    phase = (since_rise + 1) % 14;
    changed = phase == 0 ? 7'd0 : phase <= 7 ? 7'((1 << phase) - 1) : 7'(7'h7f & ~((1 << (phase - 7)) - 1));
    count_d = 2'(since_rise >= 7 ? round : round + 3);
    return {count_d, 2'(round), changed ^ 7'b0101010};
  endfunction

  int checks = 0, unknown = 0, valid_samples = 0, changes = 0;
  bit armed = 1'b0;
  logic [7:0] last_d = '0;

  task automatic check(input string when);
    int found;
    checks++;
    found = $isunknown(d) + $isunknown(s) + $isunknown(ovr) + $isunknown(valid);
    if (found > 0) begin
      unknown += found;
      if (unknown <= SHOWN)
        $display("UNKNOWN %s at %0t: d %b s %b ovr %b valid %b", when, $realtime, d, s, ovr, valid);
    end
  endtask

  // every half cycle, away from the edges, once reset has been asserted
  always @(clk) begin
    #(HALF_NS / 2.0);
    if (armed) check(rst_n === 1'b0 ? "in reset" : "after reset");
    if (armed && clk === 1'b1) begin
      valid_samples += (valid === 1'b1);
      changes += (d !== last_d);
      last_d = d;
    end
  end

  // words change after the rising edge, as the samplers' do
  bit known = 1'b0;
  always @(posedge clk) begin
    #1;
    if (known) begin
      qa = word();
      qb = word();
    end else begin
      qa = 'x;
      qb = 'x;
    end
  end

  initial begin
    // unknown reset and words for two cycles
    #43;
    rst_n = 1'b0;
    #0.1;
    armed = 1'b1;
    check("at reset");
    // unknown words for two more cycles in reset, then known ones
    #40;
    known = 1'b1;
    #40;
    @(posedge clk);
    #4;
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    // reset in mid-stream, released between a falling and a rising edge
    #13;
    rst_n = 1'b0;
    known = 1'b0;
    #0.1;
    check("at reset");
    repeat (3) @(posedge clk);
    known = 1'b1;
    #15;
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #(HALF_NS);
    $display("logic_reset: %0d checks, %0d unknown outputs, %0d valid samples, %0d changes of d",
             checks, unknown, valid_samples, changes);
    $finish;
  end

endmodule
