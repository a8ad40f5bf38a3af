// Ring pair logic test
// Two behavioural rings with programmable advance per sample produce the sample words; a node
// caught mid-transition reads as a random bit. The reference takes d, s and ovr from the true
// phases, never from the words. Fixed seed; +seed=N changes it.
`timescale 1ns/1ps
module vco_logic_tb;

  localparam int  ADV_MIN = 6;
  localparam int  ADV_MAX = 34;
  localparam real HALF = 10.0;
  localparam int  DEPTH = 64;
  // mid-transition half-widths, in steps
  localparam real NODE_WINDOW = 0.2;
  localparam real COUNT_WINDOW = 0.3;
  // centre advance: 70 MHz ring, 14 steps a cycle, 50 MHz clock
  localparam real CENTRE = 19.6;
  localparam real SPAN = 8.4;
  // largest advance whose step count stays at 55 with both ends mid-transition
  localparam real TOP = 54.6;
  localparam real BOTTOM = 0.45;

  // device under test
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [10:0] qa = '0;
  logic [10:0] qb = '0;
  wire  [7:0]  d, s;
  wire         ovr, valid;

  vco_logic #(.ADV_MIN(ADV_MIN), .ADV_MAX(ADV_MAX)) dut (
    .clk(clk), .rst_n(rst_n), .qa(qa), .qb(qb), .d(d), .s(s), .ovr(ovr), .valid(valid)
  );

  always #(HALF) clk = ~clk;

  // random numbers
  bit [31:0] state = 32'h2545f491;
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state / 4294967296.0;
  endfunction

  function automatic real wrap14(input real x);
    return x - 14.0 * $floor(x / 14.0);
  endfunction

  function automatic int modulo4(input int n);
    return ((n % 4) + 4) % 4;
  endfunction

  // counters
  int passed = 0, failed = 0, shown = 0;
  int valid_checks = 0, range_flags = 0, mid_nodes = 0, mid_counts = 0;
  int largest = 0, smallest = 99, largest_d = 0, smallest_d = 0;

  // rings
  real theta [2];
  int  count_start [2];
  real advance [2];

  // history, by sample index modulo DEPTH
  real     steps [2][DEPTH];
  realtime edge_time [DEPTH];
  int      sample_index = 0;
  realtime last_release = 0.0;

  // count bits a counter delay after their edge, random near it
  function automatic logic [1:0] count_bits(input real u, input int start);
    int ahead, behind;
    logic [1:0] a, b, word;
    ahead = int'($floor((u - COUNT_WINDOW) / 14.0));
    behind = int'($floor((u + COUNT_WINDOW) / 14.0));
    a = 2'(modulo4(ahead + start));
    b = 2'(modulo4(behind + start));
    word = 2'(modulo4(int'($floor(u / 14.0)) + start));
    if (a != b) begin
      mid_counts++;
      for (int k = 0; k < 2; k++) if (a[k] != b[k]) word[k] = (uniform() < 0.5);
    end
    return word;
  endfunction

  // one ring's word, and the whole steps since node 0 first rose that it stands for
  task automatic sample_ring(input int i, output logic [10:0] word, output real whole);
    real t, x, effective, delay_c, delay_d;
    logic level, past;
    t = theta[i];
    effective = t;
    for (int k = 0; k < 7; k++) begin
      // x is 0 at node k's rise, 7 at its fall
      x = wrap14(t - real'(k + 1));
      level = (x < 7.0);
      if (x < NODE_WINDOW || x > 14.0 - NODE_WINDOW || (x > 7.0 - NODE_WINDOW && x < 7.0 + NODE_WINDOW)) begin
        mid_nodes++;
        level = (uniform() < 0.5);
        // after a rise the level is 1, after a fall 0
        past = (x > 3.5 && x < 10.5) ? !level : level;
        effective = $floor(t + 0.5) + (past ? 0.5 : -0.5);
      end
      word[k] = level ^ k[0];
    end
    // C counts node 0's rises, D copies C at node 0's falls
    delay_c = 1.2 + 3.4 * uniform();
    delay_d = 1.2 + 3.4 * uniform();
    word[8:7]  = count_bits(t - 1.0 - delay_c, count_start[i]);
    word[10:9] = count_bits(t - 8.0 - delay_d, count_start[i]);
    whole = $floor(effective - 1.0);
  endtask

  // one clock edge: advance the rings, sample them, check the outputs
  task automatic step();
    logic [10:0] word_a, word_b;
    real whole_a, whole_b, delay_a, delay_b;
    int index;
    @(posedge clk);
    index = sample_index % DEPTH;
    edge_time[index] = $realtime;
    for (int i = 0; i < 2; i++) theta[i] += advance[i];
    sample_ring(0, word_a, whole_a);
    sample_ring(1, word_b, whole_b);
    steps[0][index] = whole_a;
    steps[1][index] = whole_b;
    // clock to Q of the samplers
    delay_a = 0.3 + 1.8 * uniform();
    delay_b = 0.3 + 1.8 * uniform();
    qa <= #(delay_a) word_a;
    qb <= #(delay_b) word_b;
    sample_index++;
    #5 check(sample_index - 1);
  endtask

  // outputs after edge k stand for samples k - 3 and k - 2
  task automatic check(input int k);
    int later, earlier, adv_a, adv_b, want_d, want_s;
    logic want_valid, want_ovr, ok;
    want_ovr = 1'b0;
    want_d = 0;
    want_s = 0;
    later = k - 2;
    earlier = k - 3;
    want_valid = rst_n && earlier >= 0
              && last_release < edge_time[earlier % DEPTH] + HALF;
    ok = (^{d, s, ovr, valid}) !== 1'bx;
    if (ok && want_valid) begin
      adv_a = int'(steps[0][later % DEPTH] - steps[0][earlier % DEPTH]);
      adv_b = int'(steps[1][later % DEPTH] - steps[1][earlier % DEPTH]);
      if (adv_a < 0 || adv_a > 55 || adv_b < 0 || adv_b > 55)
        $fatal(1, "bench fault: advance %0d %0d outside 0..55", adv_a, adv_b);
      want_d = adv_a - adv_b;
      want_s = adv_a + adv_b;
      want_ovr = adv_a < ADV_MIN || adv_a > ADV_MAX || adv_b < ADV_MIN || adv_b > ADV_MAX;
      ok = valid === 1'b1 && $signed(d) == want_d && s == want_s && ovr === want_ovr;
      valid_checks++;
      if (want_ovr) range_flags++;
      largest = (adv_a > largest) ? adv_a : largest;
      largest = (adv_b > largest) ? adv_b : largest;
      smallest = (adv_a < smallest) ? adv_a : smallest;
      smallest = (adv_b < smallest) ? adv_b : smallest;
      largest_d = (want_d > largest_d) ? want_d : largest_d;
      smallest_d = (want_d < smallest_d) ? want_d : smallest_d;
    end else if (ok) begin
      ok = valid === 1'b0 && ovr === 1'b0;
    end
    if (ok) passed++;
    else begin
      failed++;
      if (shown < 20) begin
        shown++;
        $display("FAIL t=%0t edge %0d: rst_n %b release %0t valid %b ovr %b d %0d s %0d, expected valid %b d %0d s %0d ovr %b", $realtime, k, rst_n, last_release,
                 valid, ovr, $signed(d), s, want_valid, want_d, want_s, want_ovr);
      end
    end
  endtask

  // reset, asserted and released at given times after the coming edge
  logic reset_request = 1'b0;
  real  reset_from, reset_to;
  task automatic reset_pulse(input real assert_after, input real release_after);
    reset_from = assert_after;
    reset_to = release_after;
    reset_request = 1'b1;
  endtask

  always @(posedge clk) begin
    if (reset_request) begin
      reset_request = 1'b0;
      #(reset_from) rst_n = 1'b0;
      #(reset_to - reset_from);
      rst_n = 1'b1;
      last_release = $realtime;
    end
  end

  // scenarios
  task automatic hold(input real a, input real b, input int n);
    advance[0] = a;
    advance[1] = b;
    repeat (n) step();
  endtask

  // antiphase input x (1 = full scale) around a centre
  task automatic input_level(input real centre, input real x);
    advance[0] = centre + SPAN * (centre / CENTRE) * x;
    advance[1] = centre - SPAN * (centre / CENTRE) * x;
    if (advance[0] > TOP) advance[0] = TOP;
    if (advance[1] > TOP) advance[1] = TOP;
    if (advance[0] < BOTTOM) advance[0] = BOTTOM;
    if (advance[1] < BOTTOM) advance[1] = BOTTOM;
  endtask

  task automatic ramp(input real centre, input real from, input real to, input int n);
    for (int m = 0; m < n; m++) begin
      input_level(centre, from + (to - from) * m / (n - 1));
      step();
    end
  endtask

  task automatic sine(input real centre, input real amplitude, input real period, input int n);
    for (int m = 0; m < n; m++) begin
      input_level(centre, amplitude * $sin(6.283185307179586 * m / period));
      step();
    end
  endtask

  task automatic wander(input int n);
    for (int m = 0; m < n; m++) begin
      for (int i = 0; i < 2; i++) begin
        advance[i] += 6.0 * (uniform() - 0.5);
        if (advance[i] > TOP) advance[i] = TOP - uniform();
        if (advance[i] < BOTTOM) advance[i] = BOTTOM + uniform();
      end
      step();
    end
  endtask

  // over range: one ring towards the top, the other towards a stop
  task automatic over_range(input int direction, input int n);
    for (int m = 0; m < n; m++) begin
      real high, low;
      high = 28.0 + (TOP - 28.0) * m / (n - 1);
      low = 11.2 - (11.2 - BOTTOM) * m / (n - 1);
      advance[0] = direction > 0 ? high : low;
      advance[1] = direction > 0 ? low : high;
      step();
    end
  endtask

  initial begin
    int seed;
    if ($value$plusargs("seed=%d", seed)) state = seed;
    for (int i = 0; i < 2; i++) begin
      theta[i] = 14.0 * uniform();
      count_start[i] = int'(4.0 * uniform()) % 4;
    end
    advance[0] = CENTRE;
    advance[1] = CENTRE;
    // reset from time 0, released between the rising and the falling edge
    #1 rst_n = 1'b0;
    reset_pulse(0.5, 3.0);
    hold(CENTRE, CENTRE, 40);
    hold(CENTRE + 0.37, CENTRE - 0.21, 60);
    // full scale, centre and centre shifted 15% either way
    ramp(CENTRE, -1.0, 1.0, 400);
    ramp(0.85 * CENTRE, 1.0, -1.0, 400);
    ramp(1.15 * CENTRE, -1.0, 1.0, 400);
    sine(CENTRE, 0.89, 37.3, 600);
    sine(0.85 * CENTRE, 1.0, 11.7, 300);
    sine(1.15 * CENTRE, 1.0, 5.3, 300);
    // reset released after the falling edge
    reset_pulse(7.0, 13.0);
    hold(CENTRE, CENTRE, 20);
    // over range, both directions, and back
    over_range(1, 300);
    ramp(CENTRE, 2.2, 0.0, 200);
    over_range(-1, 300);
    ramp(CENTRE, -2.2, 0.0, 200);
    // window edges
    hold(5.7, 34.3, 100);
    hold(6.3, 33.7, 100);
    hold(34.3, 5.7, 100);
    hold(BOTTOM, TOP, 100);
    hold(TOP, BOTTOM, 100);
    // reset pulse between edges, mid-run
    reset_pulse(2.0, 15.0);
    wander(2000);
    reset_pulse(12.0, 35.0);
    wander(2000);
    $display("valid samples %0d, flagged %0d, advance %0d..%0d, d %0d..%0d",
             valid_checks, range_flags, smallest, largest, smallest_d, largest_d);
    $display("mid-transition nodes %0d, mid-transition count bits %0d", mid_nodes, mid_counts);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || valid_checks == 0) $fatal(1, "logic test failed");
    $finish;
  end

endmodule
