// Logic bench
// The model's ring samplers drive the ring pair logic, and every sample's d, s, ovr and valid are
// checked against the true ring phases at the sampling instants, quantized as the samplers
// quantize them: a sampler reads floor(phase - 1) steps since node 0 rose, or its neighbour where
// a node lies within the mid-transition window of its threshold. The reference never reads the
// words. The in-range window and the backward reach are vco_logic's own parameters.
// The rings are either the model's converter, loops and rings at three corners (parameters of the
// Real-number model guide, Results) or phases that the bench moves directly. Fixed seeds.
// Prints one line a case and "logic_bench: N cases, N checks, N failures" at the end.
`timescale 1ns/1ps
module logic_bench;

  // sample clock, 50 MHz; the model's update step, 1 ns, never meets a clock edge
  localparam real HALF_NS = 10.0;
  localparam real CLOCK_MHZ = 50.0;
  localparam real STEP_NS = 1.0;
  // full scale, 0.25 V peak differential
  localparam real FULL_SCALE_V = 0.25;
  // fastest top of span over the corners, and the bench's reach beyond it
  localparam real TOP_MHZ = 120.0;
  localparam real BEYOND = 1.2;
  // samples kept for the reference
  localparam int DEPTH = 64;
  localparam int SHOWN = 30;

  logic tick = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #(STEP_NS / 2.0) tick = ~tick;
  initial begin
    #(HALF_NS);
    forever #(HALF_NS) clk = ~clk;
  end

  // --- rings -----------------------------------------------------------------------------------

  // Linear fits of the model guide's block runs (Results): converter mid-scale current and gain,
  // ring A's mid-scale frequency and gain (ring B with its own kf), loop time constants and DC
  // error, the samplers' charge and the converter noise; corners tt, ss_cold, ff_hot.
  function automatic real pick(input int corner, input real tt, input real ss_cold, input real ff_hot);
    return corner == 0 ? tt : corner == 1 ? ss_cold : ff_hot;
  endfunction

  real vin = 0.0;

  for (genvar c = 0; c < 3; c++) begin : corner
    real i_conv_a, i_conv_b, i_copy_a, i_copy_b, i_ring_a, i_ring_b;
    real phase_a, phase_b, f_a_mhz, f_b_mhz;
    vi_conv_model #(
      .I0_A_UA(pick(c, 34.39, 33.57, 35.07)), .G1_A_UA_V(pick(c, 83.73, 103.39, 63.05)),
      .I0_B_UA(pick(c, 34.39, 33.57, 35.07)), .G1_B_UA_V(pick(c, -83.73, -103.39, -63.05)),
      .NOISE_UV(pick(c, 112.2, 91.9, 148.4)), .STEP_NS(STEP_NS), .SEED(41 + c)
    ) conv (.tick, .vin, .i_a(i_conv_a), .i_b(i_conv_b));
    loop_model #(.TAU_NS(pick(c, 7.1, 8.2, 6.6)), .ERROR_UA(pick(c, -0.24, -0.29, -0.24)), .STEP_NS(STEP_NS))
      loop_a (.tick, .i_conv(i_conv_a), .i_copy(i_copy_a), .i_ring(i_ring_a));
    loop_model #(.TAU_NS(pick(c, 7.8, 9.1, 7.0)), .ERROR_UA(pick(c, -0.24, -0.29, -0.24)), .STEP_NS(STEP_NS))
      loop_b (.tick, .i_conv(i_conv_b), .i_copy(i_copy_b), .i_ring(i_ring_b));
    ring_model #(
      .I_MID_UA(pick(c, 34.39, 33.57, 35.07)), .F0_MHZ(pick(c, 70.74, 62.27, 83.97)),
      .F1_MHZ_UA(pick(c, 1.810, 1.659, 2.042)),
      .KICK_RISE_FC(pick(c, -0.34, 1.41, -0.94)), .KICK_FALL_FC(pick(c, 0.04, -1.67, 0.64)),
      .STEP_NS(STEP_NS)
    ) ring_a (.tick, .clk, .i_ring(i_ring_a), .phase(phase_a), .f_mhz(f_a_mhz));
    ring_model #(
      .I_MID_UA(pick(c, 34.39, 33.57, 35.07)), .F0_MHZ(pick(c, 70.74, 62.27, 83.97)),
      .F1_MHZ_UA(pick(c, 1.810, 1.657, 2.044)),
      .KICK_RISE_FC(pick(c, -0.34, 1.41, -0.94)), .KICK_FALL_FC(pick(c, 0.04, -1.67, 0.64)),
      .PHASE_START(23.0), .STEP_NS(STEP_NS)
    ) ring_b (.tick, .clk, .i_ring(i_ring_b), .phase(phase_b), .f_mhz(f_b_mhz));
  end

  // rings that the bench moves: their phases change at the falling clock edge, between samples
  real bench_a = 0.0, bench_b = 0.0;

  // source of the sampled phases: 0 the bench's rings, 1 + corner the model's
  int source = 0;

  // samplers, with mid-transition windows and round-count settling set by each case
  real delay_c_a = 2.0, delay_d_a = 2.0, delay_c_b = 2.0, delay_d_b = 2.0;
  real node_window_a = 0.05, node_window_b = 0.05, count_window_a = 0.05, count_window_b = 0.05;
  logic [10:0] q_a, q_b;

  ring_sampler #(.CLK_TO_Q_NS(1.0), .SEED(7)) sampler_a (
    .clk,
    .phase(source == 0 ? bench_a : source == 1 ? corner[0].phase_a
         : source == 2 ? corner[1].phase_a : corner[2].phase_a),
    .delay_c(delay_c_a), .delay_d(delay_d_a), .node_window(node_window_a),
    .count_window(count_window_a), .count_start(2'd1), .q(q_a)
  );
  ring_sampler #(.CLK_TO_Q_NS(1.0), .SEED(8)) sampler_b (
    .clk,
    .phase(source == 0 ? bench_b : source == 1 ? corner[0].phase_b
         : source == 2 ? corner[1].phase_b : corner[2].phase_b),
    .delay_c(delay_c_b), .delay_d(delay_d_b), .node_window(node_window_b),
    .count_window(count_window_b), .count_start(2'd3), .q(q_b)
  );

  // words that no running ring gives, put in place of a sampler's word
  real         foreign_rate_a = 0.0, foreign_rate_b = 0.0;
  logic        foreign_a = 1'b0, foreign_b = 1'b0;
  logic [10:0] foreign_word_a, foreign_word_b;

  // --- logic -------------------------------------------------------------------------------------

  logic [10:0] qa, qb;
  logic signed [7:0] d, s;
  logic ovr, valid;
  assign qa = foreign_a ? foreign_word_a : q_a;
  assign qb = foreign_b ? foreign_word_b : q_b;

  vco_logic dut (.clk, .rst_n, .qa, .qb, .d, .s, .ovr, .valid);

  int adv_min, adv_max, backward;
  initial begin
    adv_min = dut.ADV_MIN;
    adv_max = dut.ADV_MAX;
    backward = dut.BACKWARD;
  end

  // --- random numbers ----------------------------------------------------------------------------

  bit [31:0] state = 32'h1b873593;
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return real'(state) / 4294967296.0;
  endfunction

  function automatic real wrap14(input real x);
    return x - 14.0 * $floor(x / 14.0);
  endfunction

  // node levels of a running ring, 0.5 step into each of its 14 states: node k high for 7 steps
  // from its rise at k + 1, odd nodes inverted
  function automatic logic [6:0] ring_nodes(input int step);
    logic [6:0] nodes;
    for (int k = 0; k < 7; k++) nodes[k] = (wrap14(real'(step) + 0.5 - real'(k + 1)) < 7.0) ^ k[0];
    return nodes;
  endfunction

  // a word whose node levels are none of the ring's 14 states
  function automatic logic [10:0] foreign_word();
    logic [10:0] word;
    logic ring;
    do begin
      word = 11'(longint'($floor(uniform() * 2048.0)));
      ring = 1'b0;
      for (int step = 0; step < 14; step++) if (word[6:0] == ring_nodes(step)) ring = 1'b1;
    end while (ring);
    return word;
  endfunction

  // --- reference ---------------------------------------------------------------------------------

  // per sample (rising clock edge g, kept modulo DEPTH): the lowest and highest reading of each
  // ring's position, unwrapped, and whether a foreign word replaced the sampler's
  int g = 0;
  int low_a [DEPTH], high_a [DEPTH], low_b [DEPTH], high_b [DEPTH];
  bit bad_a [DEPTH], bad_b [DEPTH];

  function automatic int reading(input real phase, input real window, input real side);
    real margin;
    margin = (window > 1e-6) ? window : 1e-6;
    return int'($floor(phase - 1.0 + side * margin));
  endfunction

  always @(posedge clk) begin
    int slot;
    g++;
    slot = g % DEPTH;
    low_a[slot]  = reading(sampler_a.phase, sampler_a.node_window, -1.0);
    high_a[slot] = reading(sampler_a.phase, sampler_a.node_window, 1.0);
    low_b[slot]  = reading(sampler_b.phase, sampler_b.node_window, -1.0);
    high_b[slot] = reading(sampler_b.phase, sampler_b.node_window, 1.0);
    bad_a[slot]  = uniform() < foreign_rate_a;
    bad_b[slot]  = uniform() < foreign_rate_b;
    // the foreign word appears as a sampler's would, after the clock edge
    foreign_a      <= #1 bad_a[slot];
    foreign_b      <= #1 bad_b[slot];
    foreign_word_a <= #1 foreign_word();
    foreign_word_b <= #1 foreign_word();
  end

  // The first word that the logic registers after reset is that of the latest rising edge before
  // the first falling edge; its difference with the next appears three rising edges after it.
  int first_sample = 0;
  bit registered = 1'b0;
  always @(negedge clk) if (rst_n && !registered) begin
    first_sample = g;
    registered = 1'b1;
  end
  always @(negedge rst_n) registered = 1'b0;

  // --- checks ------------------------------------------------------------------------------------

  localparam int CASES = 8;
  string names [CASES] = '{"dc", "overdrive", "sine", "span", "counts", "jitter", "reset", "random"};
  int case_now = 0;
  int case_runs [CASES], case_checks [CASES], case_failures [CASES], case_flagged [CASES];
  int checks = 0, failures = 0;
  // readings of the advance of a stopped or slow ring: -1, 0 and 1
  int jitter_reads [3];

  task automatic fail(input string what);
    failures++;
    case_failures[case_now]++;
    if (failures <= SHOWN)
      $display("FAIL %s at %0t ns, sample %0d: %s", names[case_now], $realtime, g, what);
  endtask

  function automatic bit outside(input int advance);
    return advance < adv_min || advance > adv_max || advance < 0;
  endfunction

  // outputs in reset
  task automatic check_reset_values();
    checks++;
    case_checks[case_now]++;
    if (d !== 8'sd0 || s !== 8'sd0 || ovr !== 1'b0 || valid !== 1'b0)
      fail($sformatf("in reset d %0d s %0d ovr %b valid %b, not 0 0 0 0", d, s, ovr, valid));
  endtask

  // outputs after rising edge g
  task automatic check_outputs();
    int later, earlier, a_low, a_high, b_low, b_high;
    bit must, may, representable;
    if (!rst_n) begin
      check_reset_values();
      return;
    end
    checks++;
    case_checks[case_now]++;
    if (!registered || g - 3 < first_sample) begin
      // no two samples since reset yet
      if (valid !== 1'b0 || ovr !== 1'b0)
        fail($sformatf("%0d samples after reset: valid %b ovr %b, not 0 0", g - first_sample, valid, ovr));
      return;
    end
    if (valid !== 1'b1) begin
      fail($sformatf("valid %b, not 1", valid));
      return;
    end
    later = (g - 2) % DEPTH;
    earlier = (g - 3) % DEPTH;
    a_low = low_a[later] - high_a[earlier];
    a_high = high_a[later] - low_a[earlier];
    b_low = low_b[later] - high_b[earlier];
    b_high = high_b[later] - low_b[earlier];
    if (bad_a[later] || bad_a[earlier] || bad_b[later] || bad_b[earlier]) begin
      // a word that no running ring gives: flagged, d means nothing
      case_flagged[case_now]++;
      if (ovr !== 1'b1) fail($sformatf("foreign word not flagged: ovr %b", ovr));
      return;
    end
    must = (outside(a_low) && outside(a_high)) || (outside(b_low) && outside(b_high));
    may = 1'b0;
    for (int v = a_low; v <= a_high; v++) may |= outside(v);
    for (int v = b_low; v <= b_high; v++) may |= outside(v);
    if (must) case_flagged[case_now]++;
    if (ovr !== 1'b1 && must)
      fail($sformatf("ovr %b with advances A %0d..%0d, B %0d..%0d outside %0d..%0d", ovr,
                     a_low, a_high, b_low, b_high, adv_min, adv_max));
    if (ovr !== 1'b0 && !may)
      fail($sformatf("ovr %b with advances A %0d..%0d, B %0d..%0d inside %0d..%0d", ovr,
                     a_low, a_high, b_low, b_high, adv_min, adv_max));
    // d and s where both advances lie within what the difference modulo 56 can tell
    representable = a_low >= -backward && a_high <= 55 - backward
                 && b_low >= -backward && b_high <= 55 - backward;
    if (representable) begin
      if ($isunknown(d) || d < a_low - b_high || d > a_high - b_low)
        fail($sformatf("d %0d, expected %0d..%0d (A %0d..%0d, B %0d..%0d)", d, a_low - b_high,
                       a_high - b_low, a_low, a_high, b_low, b_high));
      if ($isunknown(s) || s < a_low + b_low || s > a_high + b_high)
        fail($sformatf("s %0d, expected %0d..%0d (A %0d..%0d, B %0d..%0d)", s, a_low + b_low,
                       a_high + b_high, a_low, a_high, b_low, b_high));
    end
    // what the logic read of a stopped or slow ring
    if (case_now == 5 && a_high <= 1 && dut.adv_a >= -1 && dut.adv_a <= 1)
      jitter_reads[dut.adv_a + 1]++;
    if (case_now == 5 && b_high <= 1 && dut.adv_b >= -1 && dut.adv_b <= 1)
      jitter_reads[dut.adv_b + 1]++;
  endtask

  always @(posedge clk) begin
    #(HALF_NS / 2.0);
    check_outputs();
  end
  // the reset acts at once, without a clock
  always @(negedge rst_n) begin
    #0.1;
    if (!rst_n) check_reset_values();
  end

  // --- cases -------------------------------------------------------------------------------------

  // the bench's rings: advance per sample and the half-width of a uniform wander about it
  real advance_a = 0.0, advance_b = 0.0, wander_a = 0.0, wander_b = 0.0;
  always @(negedge clk) begin
    bench_a = bench_a + advance_a + wander_a * (2.0 * uniform() - 1.0);
    bench_b = bench_b + advance_b + wander_b * (2.0 * uniform() - 1.0);
  end

  // sine input
  bit  sine = 1'b0;
  real amplitude = 0.0, sine_mhz = 1.0;
  always @(posedge tick) if (sine) vin = amplitude * $sin(6.283185307179586 * sine_mhz * 1e-3 * $realtime);

  // advance in steps a sample of a ring at f MHz
  function automatic real steps(input real f_mhz);
    return 14.0 * f_mhz / CLOCK_MHZ;
  endfunction

  // samplers as the model bench has them: settled counts, narrow windows
  task automatic plain_samplers();
    delay_c_a = 2.0; delay_d_a = 2.0; delay_c_b = 2.0; delay_d_b = 2.0;
    node_window_a = 0.05; node_window_b = 0.05; count_window_a = 0.05; count_window_b = 0.05;
    foreign_rate_a = 0.0; foreign_rate_b = 0.0;
    wander_a = 0.0; wander_b = 0.0;
  endtask

  // a case starts with two clock cycles of reset, released between a rising and a falling edge
  task automatic begin_case(input int index);
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    case_now = index;
    case_runs[index]++;
    @(posedge clk);
    @(posedge clk);
    #4;
    rst_n = 1'b1;
  endtask

  task automatic samples(input int count);
    repeat (count) @(posedge clk);
  endtask

  // DC levels through the model at each corner
  task automatic run_dc();
    real levels [5] = '{-1.0, -0.5, 0.0, 0.5, 1.0};
    plain_samplers();
    for (int c = 0; c < 3; c++)
      foreach (levels[k]) begin
        vin = levels[k] * FULL_SCALE_V;
        source = 1 + c;
        begin_case(0);
        samples(50);
      end
  endtask

  // ring frequency and converter current of the model at a corner, MHz and uA
  function automatic real model_mhz(input int c, input bit b);
    case (c)
      0: return b ? corner[0].f_b_mhz : corner[0].f_a_mhz;
      1: return b ? corner[1].f_b_mhz : corner[1].f_a_mhz;
      default: return b ? corner[2].f_b_mhz : corner[2].f_a_mhz;
    endcase
  endfunction
  function automatic real model_ua(input int c, input bit b);
    case (c)
      0: return b ? corner[0].i_conv_b : corner[0].i_conv_a;
      1: return b ? corner[1].i_conv_b : corner[1].i_conv_a;
      default: return b ? corner[2].i_conv_b : corner[2].i_conv_a;
    endcase
  endfunction

  // +-2 FS: the starved ring's converter current clips to zero where the fit reaches it (tt and
  // ss_cold; at ff_hot the linear fit leaves a few uA and the ring runs slowly) and it stops, the
  // other runs past its top; from mid-scale to +2 FS, -2 FS and back without a reset between. A
  // level whose fast ring stays within ADV_MAX, a clipped ring that runs, or a case in which no
  // ring stopped tests nothing and fails.
  task automatic run_overdrive();
    real levels [4] = '{0.0, 2.0, -2.0, 0.0};
    real slow, fast, starved;
    int stopped = 0;
    plain_samplers();
    for (int c = 0; c < 3; c++) begin
      source = 1 + c;
      vin = 0.0;
      begin_case(1);
      foreach (levels[k]) begin
        vin = levels[k] * FULL_SCALE_V;
        samples(40);
        if (levels[k] != 0.0) begin
          slow = levels[k] > 0.0 ? model_mhz(c, 1) : model_mhz(c, 0);
          fast = levels[k] > 0.0 ? model_mhz(c, 0) : model_mhz(c, 1);
          starved = levels[k] > 0.0 ? model_ua(c, 1) : model_ua(c, 0);
          if (steps(fast) <= real'(adv_max))
            fail($sformatf("at %.0f FS the fast ring runs at %.1f MHz, within the window", levels[k], fast));
          if (starved <= 0.0 && slow != 0.0)
            fail($sformatf("at %.0f FS the converter current is %.2f uA and the ring still runs at %.1f MHz",
                           levels[k], starved, slow));
          stopped += (slow == 0.0);
        end
      end
    end
    if (stopped == 0) fail("no ring stopped at +-2 FS");
  endtask

  // sines of 0.95 FS at each corner, and of 2 FS at tt
  task automatic run_sine();
    plain_samplers();
    sine_mhz = CLOCK_MHZ * 13.0 / 1024.0;
    for (int c = 0; c < 4; c++) begin
      source = 1 + (c % 3);
      amplitude = (c < 3 ? 0.95 : 2.0) * FULL_SCALE_V;
      sine = 1'b1;
      begin_case(2);
      samples(400);
      sine = 1'b0;
      vin = 0.0;
    end
  endtask

  // Ring frequencies from a stopped ring to BEYOND times the fastest top of span, ring A rising
  // while ring B falls, then each window edge within a quarter and a half step on either side
  task automatic run_span();
    real top, edges [2];
    plain_samplers();
    node_window_a = 0.1;
    node_window_b = 0.1;
    wander_a = 0.05;
    wander_b = 0.05;
    source = 0;
    top = steps(BEYOND * TOP_MHZ);
    if (top < real'(adv_max) + 2.0) top = real'(adv_max) + 2.0;
    if (top + 1.0 > real'(55 - backward))
      $fatal(1, "the span's reach of %.1f steps leaves what the logic can tell (%0d)", top, 55 - backward);
    for (real x = 0.0; x <= top; x += 0.37) begin
      bench_a = 56.0 * uniform();
      bench_b = 56.0 * uniform();
      advance_a = x;
      advance_b = top - x;
      begin_case(3);
      samples(30);
    end
    edges[0] = real'(adv_min);
    edges[1] = real'(adv_max);
    foreach (edges[e])
      for (real offset = -0.5; offset <= 0.5; offset += 0.25) begin
        advance_a = edges[e] + offset;
        advance_b = steps(70.0);
        begin_case(3);
        samples(30);
        advance_a = steps(70.0);
        advance_b = edges[e] + offset;
        begin_case(3);
        samples(30);
      end
  endtask

  // round counts settling 0 to 4 steps after their edges, each pair of delays on each ring, with
  // wide count windows; advances over the window
  task automatic run_counts();
    plain_samplers();
    source = 0;
    count_window_a = 0.3;
    count_window_b = 0.3;
    node_window_a = 0.1;
    node_window_b = 0.1;
    wander_a = 0.1;
    wander_b = 0.1;
    for (int c = 0; c <= 4; c++)
      for (int k = 0; k <= 4; k++) begin
        delay_c_a = c; delay_d_a = k; delay_c_b = k; delay_d_b = c;
        advance_a = adv_min + (adv_max - adv_min) * uniform();
        advance_b = adv_min + (adv_max - adv_min) * uniform();
        begin_case(4);
        samples(40);
      end
    repeat (10) begin
      delay_c_a = 4.0 * uniform(); delay_d_a = 4.0 * uniform();
      delay_c_b = 4.0 * uniform(); delay_d_b = 4.0 * uniform();
      advance_a = adv_min + (adv_max - adv_min) * uniform();
      advance_b = adv_min + (adv_max - adv_min) * uniform();
      begin_case(4);
      samples(40);
    end
  endtask

  // A node jittering across its threshold: ring A stopped exactly on each of the 56 positions'
  // edges with a wide window, stopped off the edges, slow (0.05 to 0.5 steps a sample), and
  // wandering back and forth; then ring B the same against a running ring A
  task automatic run_jitter();
    real slow [4] = '{0.05, 0.1, 0.25, 0.5};
    plain_samplers();
    source = 0;
    for (int side = 0; side < 2; side++) begin
      node_window_a = side == 0 ? 0.3 : 0.0;
      node_window_b = side == 0 ? 0.0 : 0.3;
      // the running ring
      if (side == 0) begin advance_a = 0.0; advance_b = steps(70.0); end
      else begin advance_a = steps(70.0); advance_b = 0.0; end
      for (int n = 0; n < 56; n++) begin
        if (side == 0) bench_a = 56.0 * 3 + n; else bench_b = 56.0 * 3 + n;
        begin_case(5);
        samples(8);
      end
      for (int n = 0; n < 56; n += 5) begin
        if (side == 0) bench_a = n + 0.5; else bench_b = n + 0.5;
        begin_case(5);
        samples(6);
      end
      foreach (slow[k]) begin
        if (side == 0) begin bench_a = 14.0 * k; advance_a = slow[k]; end
        else begin bench_b = 14.0 * k; advance_b = slow[k]; end
        begin_case(5);
        samples(120);
      end
      // back and forth by up to 0.4 step about an edge
      if (side == 0) begin bench_a = 27.0; advance_a = 0.0; wander_a = 0.4; end
      else begin bench_b = 27.0; advance_b = 0.0; wander_b = 0.4; end
      begin_case(5);
      samples(120);
      wander_a = 0.0;
      wander_b = 0.0;
    end
  endtask

  // Reset in mid-stream, at several points of the clock cycle and for several lengths, rings
  // running from a 0.9 FS sine at tt
  task automatic run_reset();
    real offsets [5] = '{3.0, 8.0, 13.0, 17.0, 6.0};
    real lengths [5] = '{0.5, 5.0, 20.0, 47.0, 93.0};
    plain_samplers();
    source = 1;
    amplitude = 0.9 * FULL_SCALE_V;
    sine = 1'b1;
    begin_case(6);
    samples(12);
    foreach (offsets[k]) begin
      @(posedge clk);
      #(offsets[k]);
      rst_n = 1'b0;
      #(lengths[k]);
      rst_n = 1'b1;
      samples(12);
    end
    sine = 1'b0;
    vin = 0.0;
  endtask

  // words that no running ring gives: all of one ring's, then one in seven on either ring; then
  // rings that jump anywhere between samples
  task automatic run_random();
    plain_samplers();
    source = 0;
    advance_a = steps(60.0);
    advance_b = steps(80.0);
    foreign_rate_a = 1.0;
    begin_case(7);
    samples(100);
    foreign_rate_a = 0.0;
    foreign_rate_b = 1.0;
    begin_case(7);
    samples(100);
    foreign_rate_a = 1.0 / 7.0;
    foreign_rate_b = 1.0 / 7.0;
    begin_case(7);
    samples(300);
    foreign_rate_a = 0.0;
    foreign_rate_b = 0.0;
    advance_a = 0.0;
    advance_b = 0.0;
    wander_a = 28.0;
    wander_b = 28.0;
    // a forward jump of 0 to 56 steps a sample
    bench_a = 0.0;
    bench_b = 0.0;
    advance_a = 28.0;
    advance_b = 28.0;
    begin_case(7);
    samples(400);
  endtask

  initial begin
    #1;
    $display("logic_bench: window %0d to %0d steps, back by up to %0d steps", adv_min, adv_max, backward);
    if (adv_min < 0 || adv_max <= adv_min || backward < 1 || 55 - backward <= adv_max)
      $fatal(1, "vco_logic's window %0d..%0d with backward %0d is not one the bench can judge",
             adv_min, adv_max, backward);
    run_dc();
    run_overdrive();
    run_sine();
    run_span();
    run_counts();
    run_jitter();
    run_reset();
    run_random();
    samples(1);
    $display("logic_bench: stopped or slow ring read -1: %0d, 0: %0d, 1: %0d",
             jitter_reads[0], jitter_reads[1], jitter_reads[2]);
    foreach (names[k])
      $display("case %s: %0d runs, %0d checks, %0d flagged, %0d failures", names[k], case_runs[k],
               case_checks[k], case_flagged[k], case_failures[k]);
    $display("logic_bench: %0d cases, %0d checks, %0d failures", CASES, checks, failures);
    $finish;
  end

endmodule
