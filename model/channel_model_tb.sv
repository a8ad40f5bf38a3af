// Channel model bench
// Sine mode writes the logic's d at each clock; levels mode (LEVELS defined) holds DC inputs with
// the clock stopped and the noise off, as the transistor run that it is compared with, and writes
// each ring's frequency and converter current per level.
`timescale 1ns/1ps
module channel_model_tb;

  `include "model_params.svh"

  // 2 ns steps gave the SNDR of 1 ns steps within 0.03 dB with run m2's parameters (tt), in half
  // the time
  localparam real STEP_NS = 2.0;

`ifdef LEVELS
  localparam real NOISE = 0.0;
`else
  localparam real NOISE = P_NOISE_UV;
`endif

  logic tick = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  vin = 0.0;
  logic [7:0] d, s;
  logic ovr, valid;

  channel_model #(
    .CONV_I0_A_UA(P_CONV_I0_A_UA), .CONV_G1_A_UA_V(P_CONV_G1_A_UA_V),
    .CONV_G2_A_UA_V2(P_CONV_G2_A_UA_V2), .CONV_G3_A_UA_V3(P_CONV_G3_A_UA_V3),
    .CONV_I0_B_UA(P_CONV_I0_B_UA), .CONV_G1_B_UA_V(P_CONV_G1_B_UA_V),
    .CONV_G2_B_UA_V2(P_CONV_G2_B_UA_V2), .CONV_G3_B_UA_V3(P_CONV_G3_B_UA_V3),
    .NOISE_UV(NOISE),
    .LOOP_TAU_A_NS(P_LOOP_TAU_A_NS), .LOOP_ERROR_A_UA(P_LOOP_ERROR_A_UA), .LOOP_GAIN_A(P_LOOP_GAIN_A),
    .LOOP_TAU_B_NS(P_LOOP_TAU_B_NS), .LOOP_ERROR_B_UA(P_LOOP_ERROR_B_UA), .LOOP_GAIN_B(P_LOOP_GAIN_B),
    .RING_I_MID_A_UA(P_RING_I_MID_A_UA), .RING_F0_A_MHZ(P_RING_F0_A_MHZ),
    .RING_F1_A_MHZ_UA(P_RING_F1_A_MHZ_UA), .RING_F2_A_MHZ_UA2(P_RING_F2_A_MHZ_UA2),
    .RING_F3_A_MHZ_UA3(P_RING_F3_A_MHZ_UA3),
    .RING_I_MID_B_UA(P_RING_I_MID_B_UA), .RING_F0_B_MHZ(P_RING_F0_B_MHZ),
    .RING_F1_B_MHZ_UA(P_RING_F1_B_MHZ_UA), .RING_F2_B_MHZ_UA2(P_RING_F2_B_MHZ_UA2),
    .RING_F3_B_MHZ_UA3(P_RING_F3_B_MHZ_UA3),
    .KICK_RISE_FC(P_KICK_RISE_FC), .KICK_FALL_FC(P_KICK_FALL_FC),
    .CLK_TO_Q_NS(P_CLK_TO_Q_NS), .STEP_NS(STEP_NS), .SEED(P_SEED)
  ) dut (.tick, .clk, .rst_n, .vin, .d, .s, .ovr, .valid);

  // update step
  always #(STEP_NS / 2.0) tick = ~tick;

  string path;
  int    out;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
  end

`ifdef LEVELS
  // DC levels: +levels=N, +level0=V ..., +settle_us, +window_us
  real level, settle_us, window_us, phase_a0, phase_b0, sum_a, sum_b;
  int  levels, count;
  initial begin
    if (!$value$plusargs("levels=%d", levels)) $fatal(1, "no +levels");
    if (!$value$plusargs("settle_us=%f", settle_us)) $fatal(1, "no +settle_us");
    if (!$value$plusargs("window_us=%f", window_us)) $fatal(1, "no +window_us");
    #0.25;
    rst_n = 1'b1;
    $fwrite(out, "vin f_a_mhz f_b_mhz i_conv_a_ua i_conv_b_ua\n");
    for (int k = 0; k < levels; k++) begin
      if (!$value$plusargs($sformatf("level%0d=%%f", k), level)) $fatal(1, "no +level%0d", k);
      vin = level;
      #(settle_us * 1000.0);
      phase_a0 = dut.phase_a;
      phase_b0 = dut.phase_b;
      sum_a = 0.0;
      sum_b = 0.0;
      count = 0;
      repeat (int'(window_us * 1000.0 / STEP_NS)) begin
        #(STEP_NS);
        sum_a += dut.i_conv_a;
        sum_b += dut.i_conv_b;
        count++;
      end
      $fwrite(out, "%.9g %.9g %.9g %.9g %.9g\n", level,
              (dut.phase_a - phase_a0) / 14.0 / window_us, (dut.phase_b - phase_b0) / 14.0 / window_us,
              sum_a / count, sum_b / count);
      $display("model: level %0d at %.4f V: ring A %.4f MHz, ring B %.4f MHz", k, level,
               (dut.phase_a - phase_a0) / 14.0 / window_us, (dut.phase_b - phase_b0) / 14.0 / window_us);
    end
    $fclose(out);
    $finish;
  end
`else
  // sine: +samples, +cycles, +amplitude_v, +settle_samples; clock rises at 10.5 + 20 k ns
  real amplitude, frequency_mhz;
  int  samples, cycles, settle, written;
  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("amplitude_v=%f", amplitude)) $fatal(1, "no +amplitude_v");
    if (!$value$plusargs("settle_samples=%d", settle)) $fatal(1, "no +settle_samples");
    frequency_mhz = 50.0 * cycles / samples;
    #0.25;
    rst_n = 1'b1;
  end

  // clock, 50 MHz, away from the update steps
  initial begin
    #0.5;
    forever #10 clk = ~clk;
  end

  // input
  always @(posedge tick) vin = amplitude * $sin(6.283185307179586 * frequency_mhz * 1e-3 * $realtime);

  // words
  int clocks = 0;
  initial written = 0;
  always @(posedge clk) begin
    clocks++;
    if (clocks > settle && valid) begin
      $fwrite(out, "%0d\n", $signed(d));
      written++;
      if (written % 16384 == 0) $display("model: %0d of %0d samples", written, samples);
      if (written == samples) begin
        $fclose(out);
        $finish;
      end
    end
  end
`endif

endmodule
