// Logic replay of recorded sample words
// A transistor run records CLK and the sampler outputs; its post turns them into one line a clock
// cycle, "rise_ns fall_ns qa qb": the times of CLK's rising and falling edges, and the word that
// the samplers held just before the falling edge, where the logic registers it (qa and qb in
// binary, bit 10 first). This bench drives the same wrapper as co-simulation (vco_cosim) with
// that clock, those words and the reset released at +reset_ns, and the wrapper writes codes.txt
// in the working folder at each rising edge.
// Usage: vvp vco_replay.vvp +words=FILE +reset_ns=TIME
`timescale 1ns/1ps
module vco_replay;

  reg  [23:0] din;
  wire [17:0] dout;
  vco_cosim cosim (.din(din), .dout(dout));

  string  path;
  real    reset_ns, rise, fall, last;
  integer words, fields, lines;
  reg [10:0] qa, qb;

  // reset, from unknown to low at the start (an edge, as at a channel's power-up) and released
  // on its own time as in the channel
  initial begin
    din = 24'd0;
    if (!$value$plusargs("reset_ns=%f", reset_ns)) begin
      $display("replay: no +reset_ns=TIME");
      $fatal(1);
    end
    #(reset_ns) din[23] = 1'b1;
  end

  // clock and words
  initial begin
    if (!$value$plusargs("words=%s", path)) begin
      $display("replay: no +words=FILE");
      $fatal(1);
    end
    words = $fopen(path, "r");
    if (words == 0) begin
      $display("replay: cannot read %s", path);
      $fatal(1);
    end
    lines = 0;
    last = 0.0;
    while (!$feof(words)) begin
      fields = $fscanf(words, "%f %f %b %b\n", rise, fall, qa, qb);
      if (fields == -1) break;
      if (fields != 4) begin
        $display("replay: line %0d of %s is not 'rise_ns fall_ns qa qb'", lines + 1, path);
        $fatal(1);
      end
      if (rise <= last || fall <= rise) begin
        $display("replay: line %0d: edges at %0.3f and %0.3f ns after %0.3f ns", lines + 1, rise, fall, last);
        $fatal(1);
      end
      #(rise - $realtime);
      din[22] = 1'b1;
      // the samplers' word settles while the clock is high
      #((fall - rise) / 2.0);
      din[21:0] = {qb, qa};
      #(fall - $realtime);
      din[22] = 1'b0;
      last = fall;
      lines = lines + 1;
    end
    $fclose(words);
    if (lines == 0) begin
      $display("replay: %s holds no words", path);
      $fatal(1);
    end
    #1 $display("replay: %0d words", lines);
    $finish;
  end

endmodule
