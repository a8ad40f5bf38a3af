// Channel model
// Converter, a loop and a ring for each side, the ring samplers and the logic.
`timescale 1ns/1ps
module channel_model #(
  parameter real CONV_I0_A_UA       = 35.0,
  parameter real CONV_G1_A_UA_V     = 76.0,
  parameter real CONV_G2_A_UA_V2    = 0.0,
  parameter real CONV_G3_A_UA_V3    = 0.0,
  parameter real CONV_I0_B_UA       = 35.0,
  parameter real CONV_G1_B_UA_V     = -76.0,
  parameter real CONV_G2_B_UA_V2    = 0.0,
  parameter real CONV_G3_B_UA_V3    = 0.0,
  parameter real NOISE_UV           = 100.0,
  parameter real LOOP_TAU_A_NS      = 15.0,
  parameter real LOOP_ERROR_A_UA    = 0.0,
  parameter real LOOP_GAIN_A        = 0.0,
  parameter real LOOP_TAU_B_NS      = 15.0,
  parameter real LOOP_ERROR_B_UA    = 0.0,
  parameter real LOOP_GAIN_B        = 0.0,
  parameter real RING_I_MID_A_UA    = 35.0,
  parameter real RING_F0_A_MHZ      = 68.0,
  parameter real RING_F1_A_MHZ_UA   = 2.0,
  parameter real RING_F2_A_MHZ_UA2  = 0.0,
  parameter real RING_F3_A_MHZ_UA3  = 0.0,
  parameter real RING_I_MID_B_UA    = 35.0,
  parameter real RING_F0_B_MHZ      = 68.0,
  parameter real RING_F1_B_MHZ_UA   = 2.0,
  parameter real RING_F2_B_MHZ_UA2  = 0.0,
  parameter real RING_F3_B_MHZ_UA3  = 0.0,
  parameter real KICK_RISE_FC       = 0.0,
  parameter real KICK_FALL_FC       = 0.0,
  parameter real CLK_TO_Q_NS        = 1.5,
  parameter real STEP_NS            = 1.0,
  parameter int  SEED               = 1
) (
  input  logic       tick,
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,
  output logic [7:0] d,
  output logic [7:0] s,
  output logic       ovr,
  output logic       valid
);

  // converter
  real i_conv_a, i_conv_b;
  vi_conv_model #(
    .I0_A_UA(CONV_I0_A_UA), .G1_A_UA_V(CONV_G1_A_UA_V), .G2_A_UA_V2(CONV_G2_A_UA_V2),
    .G3_A_UA_V3(CONV_G3_A_UA_V3), .I0_B_UA(CONV_I0_B_UA), .G1_B_UA_V(CONV_G1_B_UA_V),
    .G2_B_UA_V2(CONV_G2_B_UA_V2), .G3_B_UA_V3(CONV_G3_B_UA_V3), .NOISE_UV(NOISE_UV),
    .STEP_NS(STEP_NS), .SEED(SEED)
  ) conv (.tick, .vin, .i_a(i_conv_a), .i_b(i_conv_b));

  // loops
  real i_copy_a, i_copy_b, i_ring_a, i_ring_b;
  loop_model #(.TAU_NS(LOOP_TAU_A_NS), .ERROR_UA(LOOP_ERROR_A_UA), .ERROR_GAIN(LOOP_GAIN_A), .STEP_NS(STEP_NS))
    loop_a (.tick, .i_conv(i_conv_a), .i_copy(i_copy_a), .i_ring(i_ring_a));
  loop_model #(.TAU_NS(LOOP_TAU_B_NS), .ERROR_UA(LOOP_ERROR_B_UA), .ERROR_GAIN(LOOP_GAIN_B), .STEP_NS(STEP_NS))
    loop_b (.tick, .i_conv(i_conv_b), .i_copy(i_copy_b), .i_ring(i_ring_b));

  // rings
  real phase_a, phase_b, f_a_mhz, f_b_mhz;
  ring_model #(
    .I_MID_UA(RING_I_MID_A_UA), .F0_MHZ(RING_F0_A_MHZ), .F1_MHZ_UA(RING_F1_A_MHZ_UA),
    .F2_MHZ_UA2(RING_F2_A_MHZ_UA2), .F3_MHZ_UA3(RING_F3_A_MHZ_UA3),
    .KICK_RISE_FC(KICK_RISE_FC), .KICK_FALL_FC(KICK_FALL_FC), .STEP_NS(STEP_NS)
  ) ring_a (.tick, .clk, .i_ring(i_ring_a), .phase(phase_a), .f_mhz(f_a_mhz));
  ring_model #(
    .I_MID_UA(RING_I_MID_B_UA), .F0_MHZ(RING_F0_B_MHZ), .F1_MHZ_UA(RING_F1_B_MHZ_UA),
    .F2_MHZ_UA2(RING_F2_B_MHZ_UA2), .F3_MHZ_UA3(RING_F3_B_MHZ_UA3),
    .KICK_RISE_FC(KICK_RISE_FC), .KICK_FALL_FC(KICK_FALL_FC), .STEP_NS(STEP_NS)
  ) ring_b (.tick, .clk, .i_ring(i_ring_b), .phase(phase_b), .f_mhz(f_b_mhz));

  // samplers
  // The round counts settle 2 steps after their edges, inside the 4 steps that the decode
  // allows; a node or count reads at random within 0.01 step of its transition.
  logic [10:0] qa, qb;
  ring_sampler #(.CLK_TO_Q_NS(CLK_TO_Q_NS), .SEED(SEED + 1)) sampler_a (
    .clk, .phase(phase_a), .delay_c(2.0), .delay_d(2.0), .node_window(0.01),
    .count_window(0.01), .count_start(2'd0), .q(qa)
  );
  ring_sampler #(.CLK_TO_Q_NS(CLK_TO_Q_NS), .SEED(SEED + 2)) sampler_b (
    .clk, .phase(phase_b), .delay_c(2.0), .delay_d(2.0), .node_window(0.01),
    .count_window(0.01), .count_start(2'd0), .q(qb)
  );

  // logic
  vco_logic logic_core (.clk, .rst_n, .qa, .qb, .d, .s, .ovr, .valid);

endmodule
