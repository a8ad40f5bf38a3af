// Logic co-simulation wrapper
// One input and one output vector, as ngspice's d_cosim takes them; rtl/vco_replay.sv drives it
// from recorded sample words. Writes codes.txt in the working folder.
`timescale 1ns/1ps
module vco_cosim (
  input  [23:0] din,
  output [17:0] dout
);

  // port split
  wire        rst_n = din[23];
  wire        clk   = din[22];
  wire [10:0] qb    = din[21:11];
  wire [10:0] qa    = din[10:0];
  wire signed [7:0] d, s;
  wire        ovr, valid;

  vco_logic core (
    .clk(clk), .rst_n(rst_n), .qa(qa), .qb(qb),
    .d(d), .s(s), .ovr(ovr), .valid(valid)
  );

  assign dout = {valid, ovr, s, d};

  // code log
  integer codes;
  initial begin
    codes = $fopen("codes.txt", "w");
    $fdisplay(codes, "# time_ns valid ovr d s adv_a adv_b pos_a pos_b");
  end

  // advances and positions behind this edge's d
  reg signed [6:0] adv_a, adv_b;
  reg [5:0] pos_a, pos_b;
  always @(posedge clk) begin
    adv_a <= core.adv_a;
    adv_b <= core.adv_b;
    pos_a <= core.previous_a;
    pos_b <= core.previous_b;
    // printed at the end of the time step, after the outputs update
    $fstrobe(codes, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, valid, ovr,
             d, s, adv_a, adv_b, pos_a, pos_b);
    // the previous line reaches the file
    $fflush(codes);
  end

endmodule
