// Real-number model of Eurythm: the crystal's build-up under the Gm code, and the clock path's edges.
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


// CRYSTAL
// The envelope of the pins' differential amplitude, stepped once a crystal period:
//   dA/dt = A (Rneg(gm, A / bias_scale) - rmotional) / (2 lmotional)
// Rneg per code comes from transistor runs at several amplitudes. A current-limited core's
// Rneg depends on the amplitude against its tail current, so bias_scale moves every code's
// steady amplitude by the same factor, as a change of the bias current would.
module crystal_envelope #(
    parameter string RNEG = "rneg.txt",
    parameter real LMOTIONAL = 1.34e-3,
    parameter real RMOTIONAL = 8.4,
    parameter real FREQUENCY = 49.9e6,
    parameter real START = 1.0e-6,     // volts peak differential at power-up
    parameter integer POINTS = 8,
    parameter integer STRIDE = 32
) (
    input  logic [3:0] gm,
    output logic       ref_clk,
    output logic       trip,
    output logic       over
);

  localparam real FS = 1.0e15;
  localparam real PERIOD = 1.0 / FREQUENCY;

  // PARAMETERS FROM THE TRANSISTOR RUNS
  // First line: trip, release, over and over's release in volts peak differential. Then one
  // line a code, 0 to 15: the number of points, then amplitude and Rneg of each point, with
  // the amplitudes rising.
  real trip_v, release_v, over_v, over_release_v;
  integer points[16];
  real amplitudes[16][POINTS];
  real rneg_table[16][POINTS];

  real amplitude;
  real bias_scale;
  bit loaded = 0;

  initial begin : load
    integer file, code, point, found;
    real volts, ohms;                  // Icarus cannot scan into a two-dimensional array
    file = $fopen(RNEG, "r");
    if (file == 0) $fatal(1, "cannot open %s", RNEG);
    found = $fscanf(file, "%f %f %f %f", trip_v, release_v, over_v, over_release_v);
    if (found != 4) $fatal(1, "%s: the first line is not four detector levels", RNEG);
    if (!(release_v < trip_v && trip_v < over_v && over_release_v <= over_v))
      $fatal(1, "%s: detector levels out of order", RNEG);
    for (code = 0; code < 16; code = code + 1) begin
      found = $fscanf(file, "%d", points[code]);
      if (found != 1 || points[code] < 2 || points[code] > POINTS)
        $fatal(1, "%s: code %0d needs 2 to %0d points", RNEG, code, POINTS);
      for (point = 0; point < points[code]; point = point + 1) begin
        found = $fscanf(file, "%f %f", volts, ohms);
        if (found != 2 || volts <= 0.0 || (point > 0 && volts <= amplitudes[code][point - 1]))
          $fatal(1, "%s: point %0d of code %0d is missing or out of order", RNEG, point + 1, code);
        amplitudes[code][point] = volts;
        rneg_table[code][point] = ohms;
      end
    end
    $fclose(file);
    power_up(1.0);
    loaded = 1;
  end

  // RNEG
  // Linear in 1 / A between the measured points, as a limiting core's a / A + b. Below the
  // smallest amplitude it holds the value there, which understates the small-signal gain, and
  // above the largest it follows the line through the two largest points.
  function automatic real rneg(input integer code, input real volts);
    integer point;
    real low, high;
    if (volts <= amplitudes[code][0]) return rneg_table[code][0];
    point = 0;
    while (point < points[code] - 2 && volts > amplitudes[code][point + 1]) point = point + 1;
    low = 1.0 / amplitudes[code][point];
    high = 1.0 / amplitudes[code][point + 1];
    return rneg_table[code][point] + (rneg_table[code][point + 1] - rneg_table[code][point])
        * (1.0 / volts - low) / (high - low);
  endfunction

  // Steady amplitude of code at bias_scale, where Rneg falls to rmotional; 0 if it never starts.
  function automatic real steady(input integer code, input real scale);
    real low, high, middle;
    integer step;
    low = 1.0e-3;
    high = 20.0;
    if (rneg(code, low) <= RMOTIONAL) return 0.0;
    if (rneg(code, high) >= RMOTIONAL) return scale * high;
    for (step = 0; step < 60; step = step + 1) begin
      middle = 0.5 * (low + high);
      if (rneg(code, middle) > RMOTIONAL) low = middle;
      else high = middle;
    end
    return scale * 0.5 * (low + high);
  endfunction

  // Power-up: the crystal at its start amplitude and the detector's outputs low.
  task automatic power_up(input real scale);
    amplitude = START;
    bias_scale = scale;
    trip = 1'b0;
    over = 1'b0;
  endtask

  // REFERENCE CLOCK
  // The reference limiter is taken to run from power-up, so ref_clk never stops.
  initial ref_clk = 1'b0;
  always #(0.5 * PERIOD * FS) ref_clk = ~ref_clk;

  // ENVELOPE AND DETECTOR
  // A step of STRIDE crystal periods is short against the fastest growth, 2 lmotional over
  // about 110 ohm, or 24 us.
  initial begin
    wait (loaded);
    forever begin
      #(STRIDE * PERIOD * FS);
      amplitude = amplitude + amplitude * (rneg(gm, amplitude / bias_scale) - RMOTIONAL)
          / (2.0 * LMOTIONAL) * STRIDE * PERIOD;
      if (amplitude < 1.0e-9) amplitude = 1.0e-9;
      if (amplitude > trip_v) trip = 1'b1;
      else if (amplitude < release_v) trip = 1'b0;
      if (amplitude > over_v) over = 1'b1;
      else if (amplitude < over_release_v) over = 1'b0;
    end
  end

endmodule
