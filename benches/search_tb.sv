// Self-checking testbench of gm_search closed through the model's crystal.
`timescale 1fs / 1fs

module search_tb;

  localparam integer WAIT = 1 << 16;
  localparam integer TIMEOUT = 1 << 20;
  localparam real RELEASE_FLOOR = 0.80;
  localparam real FREQUENCY = 49.9e6;

  logic rst_n;
  logic [3:0] gm;
  logic done, weak_flag;
  logic ref_clk, trip, over;

  crystal_envelope crystal (.gm(gm), .ref_clk(ref_clk), .trip(trip), .over(over));

  gm_search dut (
      .clk(ref_clk), .rst_n(rst_n), .trip(trip), .over(over),
      .gm(gm), .done(done), .\weak (weak_flag)
  );

  integer failures = 0;
  integer changes = 0;

  always @(gm) changes = changes + 1;

  // HELPERS
  task automatic fail(input string name, input string what);
    failures = failures + 1;
    $display("case %s: FAIL %s", name, what);
  endtask

  task automatic start(input real scale);
    rst_n = 1'b0;
    crystal.power_up(scale);
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
  endtask

  task automatic waits(input real count);
    #(count * WAIT / FREQUENCY * 1.0e15);
  endtask

  // Runs until done, or until the search has had longer than a whole time-out and search.
  task automatic search(input string name);
    for (integer slice = 0; slice < 16 * (TIMEOUT / WAIT + 20) && !done; slice = slice + 1)
      waits(1.0 / 16);
    if (!done) fail(name, "done never rose");
  endtask

  function automatic real steady(input integer code);
    return crystal.steady(code, crystal.bias_scale);
  endfunction

  // The search keeps a code while the next one down stays above release, and returns to the
  // last code kept once one does not. Trip is then released, so a code settling inside the
  // hysteresis band is stepped up once more by tracking.
  function automatic integer kept();
    integer code;
    code = 15;
    while (code > 0 && steady(code - 1) >= crystal.release_v) code = code - 1;
    return code;
  endfunction

  function automatic integer searched();
    return kept() > 0 ? settle_up(kept()) : 0;
  endfunction

  function automatic integer settle_up(input integer from);
    integer code;
    code = from;
    while (code < 15 && steady(code) <= crystal.trip_v) code = code + 1;
    return code;
  endfunction

  // Tracking from a held code: once over asserts, down until the amplitude falls below over's
  // release, then up while trip stays released.
  function automatic integer tracked(input integer from);
    integer code;
    code = from;
    if (steady(code) > crystal.over_v)
      while (code > 0 && steady(code) > crystal.over_release_v) code = code - 1;
    if (steady(code) < crystal.release_v) code = settle_up(code);
    return code;
  endfunction

  // Code, amplitude and stability after a case has settled.
  task automatic judge(input string name, input integer expected, input integer hold_waits,
                       input bit windowed);
    integer earlier;
    earlier = changes;
    waits(hold_waits);
    if (changes != earlier) fail(name, $sformatf("code moved %0d times in the last %0d waits", changes - earlier, hold_waits));
    if (gm != expected) fail(name, $sformatf("code %0d, %0d expected", gm, expected));
    if (windowed && (crystal.amplitude < crystal.release_v || crystal.amplitude > crystal.over_v))
      fail(name, $sformatf("amplitude %.3f V outside %.3f to %.3f V", crystal.amplitude,
                           crystal.release_v, crystal.over_v));
    $display("case %s: code %0d, amplitude %.4f V", name, gm, crystal.amplitude);
  endtask

  // CASES
  integer final_code;
  real final_amplitude;
  integer held;
  integer expected;
  integer moved;
  real target;
  real drift_scales[4] = '{2.0, 1.0, 0.5, 1.0};
  string drift_names[4] = '{"bias_doubled", "bias_restored", "bias_halved", "bias_restored_again"};

  initial begin
    rst_n = 1'b0;
    wait (crystal.loaded);

    for (integer code = 0; code < 16; code = code + 1)
      $display("steady code %0d = %.4f", code, crystal.steady(code, 1.0));

    if (crystal.release_v < RELEASE_FLOOR)
      fail("release", $sformatf("release level %.3f V below %.2f V", crystal.release_v, RELEASE_FLOOR));

    // normal search
    start(1.0);
    search("search");
    if (weak_flag) fail("search", "weak at the corner's own bias");
    waits(2);
    judge("search", searched(), 3, 1);
    final_code = gm;
    final_amplitude = crystal.amplitude;

    // supply and temperature drift after done, as a change of the bias current
    foreach (drift_scales[index]) begin
      held = gm;
      crystal.bias_scale = drift_scales[index];
      expected = tracked(held);
      waits((expected > held ? expected - held : held - expected) + 3);
      judge(drift_names[index], expected, 3, expected != 15 || steady(15) >= crystal.release_v);
    end

    // the held code's amplitude moved between over and 1.2 times trip, which lie either way round
    held = gm;
    crystal.bias_scale = 0.5 * (crystal.over_v + 1.2 * crystal.trip_v) / crystal.steady(held, 1.0);
    expected = tracked(held);
    waits(held - expected + 3);
    judge("high_final", expected, 3, 1);

    // amplitude ramped up through over in eight waits
    // The code at the end depends on where each step falls on the ramp, so the case holds the
    // code still, inside the window and moved down without a step back.
    held = gm;
    moved = changes;
    target = 1.15 * crystal.over_v / crystal.steady(held, 1.0);
    for (integer step = 1; step <= 64; step = step + 1) begin
      crystal.bias_scale = crystal.bias_scale + (target - crystal.bias_scale) / (65 - step);
      waits(0.125);
    end
    waits(3);
    moved = changes - moved;
    judge("over_ramp", gm, 3, 1);
    if (gm >= held || moved != held - gm)
      fail("over_ramp", $sformatf("%0d code changes from code %0d to %0d", moved, held, gm));

    // the lowest kept code settles inside the hysteresis band between release and trip
    start(1.0);
    held = kept();
    crystal.bias_scale = 0.5 * (crystal.release_v + crystal.trip_v) / crystal.steady(held, 1.0);
    if (kept() != held || steady(held) > crystal.trip_v)
      fail("band", "no kept code settles inside the band with this corner's Rneg");
    search("band");
    waits(2);
    judge("band", searched(), 3, 1);

    // code 15 settling inside the band never trips
    start(0.5 * (crystal.release_v + crystal.trip_v) / crystal.steady(15, 1.0));
    waits(TIMEOUT / WAIT - 1);
    if (weak_flag || done) fail("weak", "weak or done before the time-out");
    waits(2);
    if (!weak_flag || gm != 4'd15)
      fail("weak", $sformatf("weak %0d at code %0d after the time-out", weak_flag, gm));
    judge("weak", 15, 1, 0);

    $display("final_code = %0d", final_code);
    $display("final_amplitude_v = %.4f", final_amplitude);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
