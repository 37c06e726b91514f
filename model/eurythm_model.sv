// Real-number model of the Eurythm clock path: phase edge timing and the XOR edge combination.
`timescale 1fs / 1fs

module eurythm_model #(
    parameter string TIMING = "timing.txt",
    parameter string EDGES = "edges.txt",
    parameter integer PERIODS = 3
);

  localparam real FS = 1.0e15;

  // TIMING
  // tref, then one line per limiter output j = 0..15: rise, fall and the combiner path delay
  // that follows the rise of l[j] (and so the fall of its mate), all in seconds.
  real tref;
  real rise[16];
  real fall[16];
  real path[16];
  real toggle[16];
  bit loaded = 0;

  // PAIRS
  // Mates j and j+8 switch together, so each pair acts at the mean of its two nearest
  // crossings, and the tree passes the pair's change after that edge's own path delay.
  logic [7:0] pair;
  logic a, b, c, d, e, f, g;

  assign a = pair[0] ^ pair[4];
  assign b = pair[2] ^ pair[6];
  assign c = pair[1] ^ pair[5];
  assign d = pair[3] ^ pair[7];
  assign e = a ^ b;
  assign f = c ^ d;
  assign g = e ^ f;

  function automatic real wrap(input real time_s);
    return time_s - tref * $floor(time_s / tref);
  endfunction

  integer file, index, count;
  real apart;

  initial begin
    file = $fopen(TIMING, "r");
    if (file == 0) $fatal(1, "cannot open %s", TIMING);
    count = $fscanf(file, "%f", tref);
    if (count != 1 || tref <= 0.0) $fatal(1, "%s: no crystal period", TIMING);
    for (index = 0; index < 16; index = index + 1) begin
      count = $fscanf(file, "%f %f %f", rise[index], fall[index], path[index]);
      if (count != 3) $fatal(1, "%s: line %0d is not rise, fall and path", TIMING, index + 1);
    end
    $fclose(file);

    for (index = 0; index < 16; index = index + 1) begin
      apart = wrap(fall[(index + 8) % 16] - rise[index] + 0.5 * tref) - 0.5 * tref;
      toggle[index] = wrap(rise[index] + 0.5 * apart + path[index]);
    end
    // each pair starts in the state its last change in the previous period left
    for (index = 0; index < 8; index = index + 1)
      pair[index] = toggle[index] > toggle[index + 8];
    loaded = 1;
  end

  // EDGE EVENTS
  for (genvar j = 0; j < 16; j = j + 1) begin : edge_events
    initial begin : events
      integer period;
      wait (loaded);
      for (period = 0; period < PERIODS; period = period + 1) begin
        #((period * tref + toggle[j]) * FS - $realtime);
        pair[j % 8] = j < 8;
      end
    end
  end

  // OUTPUT EDGES
  integer out;

  initial begin
    wait (loaded);
    out = $fopen(EDGES, "w");
    if (out == 0) $fatal(1, "cannot open %s", EDGES);
    #(PERIODS * tref * FS);
    $fclose(out);
    $finish;
  end

  always @(g) if (loaded && $realtime > 0) $fdisplay(out, "%0d %.6e", g, $realtime / FS);

endmodule
