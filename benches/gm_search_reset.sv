// Reset test of gm_search: counts output bits left unknown in and after reset.
`timescale 1ns / 1ps

module gm_search_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trip = 1'bx;
  logic       over = 1'bx;
  logic [3:0] gm;
  logic       done;
  logic       weak_out;

  gm_search dut (
      .clk(clk),
      .rst_n(rst_n),
      .trip(trip),
      .over(over),
      .gm(gm),
      .done(done),
      .\weak (weak_out)
  );

  always #10 clk = ~clk;  // ref_clk, 50 MHz

  function automatic int unknown_bits(input logic [5:0] outputs);
    int count = 0;
    foreach (outputs[bit_index]) if ($isunknown(outputs[bit_index])) count++;
    return count;
  endfunction

  int in_reset;
  int after_release;

  initial begin
    // Detector levels are unknown until the detector has settled, so they stay X in reset.
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 in_reset = unknown_bits({gm, done, weak_out});
    $display("in reset: gm %b, done %b, weak %b", gm, done, weak_out);

    // RELEASE
    trip = 1'b0;
    over = 1'b0;
    #4 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 after_release = unknown_bits({gm, done, weak_out});
    $display("after release: gm %b, done %b, weak %b", gm, done, weak_out);

    $display("unknowns_in_reset = %0d", in_reset);
    $display("unknowns_after_release = %0d", after_release);
    $finish;
  end

endmodule
