// Converter model
// Each output current is a cubic in the differential input, fitted to the converter's DC sweep.
// The input-referred noise is an estimate from .noise, because ngspice's devices are silent in
// transient: a seeded white sequence whose rms in 1 MHz equals the .noise figure.
`timescale 1ns/1ps
module vi_conv_model #(
  parameter real I0_A_UA      = 35.0,   // output A at zero input, uA
  parameter real G1_A_UA_V    = 76.0,   // output A, linear term, uA/V
  parameter real G2_A_UA_V2   = 0.0,    // output A, square term, uA/V^2
  parameter real G3_A_UA_V3   = 0.0,    // output A, cube term, uA/V^3
  parameter real I0_B_UA      = 35.0,
  parameter real G1_B_UA_V    = -76.0,
  parameter real G2_B_UA_V2   = 0.0,
  parameter real G3_B_UA_V3   = 0.0,
  parameter real NOISE_UV     = 100.0,  // input-referred rms in 1 MHz, uV
  parameter real STEP_NS      = 1.0,    // update step, ns
  parameter int  SEED         = 1
) (
  input  logic tick,
  input  real  vin,                     // differential input, V
  output real  i_a,                     // output A, uA
  output real  i_b                      // output B, uA
);

  // white noise per step
  // A white density S with S x 1 MHz = NOISE^2, sampled every STEP_NS, has a variance of
  // S / (2 STEP_NS).
  localparam real SIGMA_V = NOISE_UV * 1e-6 * $sqrt(1.0e9 / (2.0 * STEP_NS) / 1.0e6);

  longint unsigned state = 64'h2545f4914f6cdd1d ^ longint'(SEED);

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  real v;

  initial begin
    i_a = I0_A_UA;
    i_b = I0_B_UA;
  end

  // output currents
  always @(posedge tick) begin
    v = vin + SIGMA_V * gaussian();
    i_a <= I0_A_UA + G1_A_UA_V * v + G2_A_UA_V2 * v * v + G3_A_UA_V3 * v * v * v;
    i_b <= I0_B_UA + G1_B_UA_V * v + G2_B_UA_V2 * v * v + G3_B_UA_V3 * v * v * v;
  end

endmodule
