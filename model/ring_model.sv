// Ring model
// Phase accumulator in steps, 14 a cycle, advancing 14 f(I) per unit time. f(I) is a cubic about
// the mid-scale current, fitted to the ring with its loop. At each clock edge the samplers take
// their charge dQ from VR, which the ring would otherwise have spent advancing: a phase kick of
// -14 f dQ / I steps.
`timescale 1ns/1ps
module ring_model #(
  parameter real I_MID_UA      = 35.0,   // current at which the cubic is centred, uA
  parameter real F0_MHZ        = 68.0,   // frequency at I_MID_UA, MHz
  parameter real F1_MHZ_UA     = 2.0,    // MHz/uA
  parameter real F2_MHZ_UA2    = 0.0,    // MHz/uA^2
  parameter real F3_MHZ_UA3    = 0.0,    // MHz/uA^3
  parameter real KICK_RISE_FC  = 0.0,    // charge drawn from VR after a rising clock edge, fC
  parameter real KICK_FALL_FC  = 0.0,    // charge drawn from VR after a falling clock edge, fC
  parameter real PHASE_START   = 0.0,    // steps
  parameter real STEP_NS       = 1.0     // update step, ns
) (
  input  logic tick,
  input  logic clk,
  input  real  i_ring,                   // supply current, uA
  output real  phase,                    // position, steps
  output real  f_mhz                     // frequency, MHz
);

  function automatic real frequency(input real current);
    real x, f;
    if (current <= 0.0)
      return 0.0;
    x = current - I_MID_UA;
    f = F0_MHZ + F1_MHZ_UA * x + F2_MHZ_UA2 * x * x + F3_MHZ_UA3 * x * x * x;
    return (f > 0.0) ? f : 0.0;
  endfunction

  // kick of one edge in steps; fC x MHz / uA is 1e-3
  function automatic real kick(input real charge_fc);
    if (i_ring <= 0.0)
      return 0.0;
    return -14.0 * f_mhz * charge_fc / i_ring * 1e-3;
  endfunction

  initial begin
    phase = PHASE_START;
    f_mhz = 0.0;
  end

  // advance
  always @(posedge tick) begin
    f_mhz = frequency(i_ring);
    phase = phase + 14.0 * f_mhz * 1e-3 * STEP_NS;
  end

  // samplers' charge, taken just after the sampling instant
  always @(posedge clk) begin
    #0.01;
    phase = phase + kick(KICK_RISE_FC);
  end
  always @(negedge clk) begin
    #0.01;
    phase = phase + kick(KICK_FALL_FC);
  end

endmodule
