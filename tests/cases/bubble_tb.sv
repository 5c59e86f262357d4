// ----------------------------------------------------------------------
// bubble_tb.sv    single-bubble ties of the detector decode
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module bubble_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [17:0] sample = '0;
  logic        window_first = 1'b0, window_step = 1'b0;
  logic [13:0] count;
  logic        illegal;

  loctherm_detector dut (.*);

  always #31.25 clk = ~clk;

  `include "ideal_ring.svh"

  // ====================================================================
  // Reference decode
  // ====================================================================

  function automatic int distance(input logic [9:0] a, input logic [9:0] b);
    int n;
    n = 0;
    for (int k = 0; k < 10; k++) n += int'(a[k] != b[k]);
    return n;
  endfunction

  // Position a bubbled word must decode to: the one ideal word within one bit, or the earlier
  // of two neighbours, 9 being the earlier at the wrap.
  task automatic earliest_match(input logic [9:0] w, output int decoded, output int found);
    int first, second;
    logic [17:0] ideal;
    found  = 0;
    first  = -1;
    second = -1;
    for (int q = 0; q < 10; q++) begin
      ideal = ring_word(q * 0.1 + 0.05, 0);
      if (distance(w, ideal[9:0]) <= 1) begin
        if (found == 0) first = q;
        else            second = q;
        found++;
      end
    end
    decoded = -1;
    if (found == 1) decoded = first;
    if (found == 2 && (first + 1) % 10 == second) decoded = first;
    if (found == 2 && (second + 1) % 10 == first) decoded = second;
  endtask

  // ====================================================================
  // Windows ending on every bubble
  // ====================================================================

  int checks = 0, errors = 0, ties = 0;

  localparam real RATE = 6.13;

  task automatic run_window(input int position, input int bubble);
    real start_phase, end_phase;
    logic [17:0] last_word;
    int decoded, expected, found;
    end_phase   = 400.0 + position * 0.1 + 0.05;
    start_phase = end_phase - 32 * RATE;
    last_word   = ring_word(end_phase, bubble);
    earliest_match(last_word[9:0], decoded, found);
    if (decoded < 0) begin
      errors++;
      $display("error: no reference decode for position %0d bubble %0d", position, bubble);
      return;
    end
    if (found == 2) ties++;

    @(negedge clk);
    window_first = 1'b1;
    @(negedge clk);
    sample = ring_word(start_phase, 0);
    window_first = 1'b0;
    window_step = 1'b1;
    for (int n = 1; n <= 32; n++) begin
      @(negedge clk);
      sample = (n == 32) ? last_word : ring_word(start_phase + n * RATE, 0);
      if (n == 32) window_step = 1'b0;
    end
    repeat (3) @(negedge clk);

    // The decoded position lies at or one step before the true one.
    expected = int'($floor(end_phase * 10.0)) - int'($floor(start_phase * 10.0))
             + ((decoded - position + 15) % 10) - 5;
    checks++;
    if (int'(count) != expected || illegal) begin
      errors++;
      $display("error: position %0d bubble %0d: count %0d, expected %0d (position %0d), illegal %b",
               position, bubble, count, expected, decoded, illegal);
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int position = 0; position < 10; position++)
      for (int bubble = 1; bubble <= 10; bubble++)
        run_window(position, bubble);

    // Four ties a position, two of them at the wrap
    if (ties != 40) begin
      errors++;
      $display("error: %0d ties among the bubbled words, expected 40", ties);
    end
    $display("%0d checks, %0d errors", checks, errors);
    $finish;
  end

endmodule
