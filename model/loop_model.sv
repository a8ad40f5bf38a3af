// Current loop model
// The copy current I_MC follows the target, the converter current with the loop's residual DC
// error, with the closed-loop time constant. While the loop lags, the difference I_MC - I_conv
// flows through RY into the ring's supply, so the ring draws 2 I_MC - I_conv, clipped at zero.
`timescale 1ns/1ps
module loop_model #(
  parameter real TAU_NS         = 15.0,  // closed-loop time constant, ns
  parameter real ERROR_UA       = 0.0,   // residual DC error at zero current, uA
  parameter real ERROR_GAIN     = 0.0,   // residual DC error per uA of converter current
  parameter real STEP_NS        = 1.0    // update step, ns
) (
  input  logic tick,
  input  real  i_conv,                   // converter output, uA
  output real  i_copy,                   // copy device, uA
  output real  i_ring                    // ring supply, uA
);

  localparam real ALPHA = 1.0 - $exp(-STEP_NS / TAU_NS);

  real target;

  initial begin
    i_copy = 0.0;
    i_ring = 0.0;
  end

  // first-order follower, exact for a step held over STEP_NS
  always @(posedge tick) begin
    target = i_conv * (1.0 + ERROR_GAIN) + ERROR_UA;
    i_copy <= i_copy + ALPHA * (target - i_copy);
    i_ring <= (2.0 * i_copy - i_conv > 0.0) ? 2.0 * i_copy - i_conv : 0.0;
  end

endmodule
