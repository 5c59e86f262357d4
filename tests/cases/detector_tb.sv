// ----------------------------------------------------------------------
// detector_tb.sv    detector decode against an ideal ring
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module detector_tb;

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
  // One window of 32 cycles at a given rate, start phase and end shift
  // ====================================================================

  int checks = 0, errors = 0;

  task automatic run_window(input real periods_per_cycle, input real start_phase,
                            input int bubble_at_end, input int tolerance);
    real phase;
    int expected, difference;
    phase = start_phase;
    // Flags name the sample of the next rising edge; the latch bank shows it after that edge.
    @(negedge clk);
    window_first = 1'b1;
    @(negedge clk);
    sample = ring_word(phase, 0);
    window_first = 1'b0;
    window_step = 1'b1;
    for (int n = 1; n <= 32; n++) begin
      @(negedge clk);
      phase = phase + periods_per_cycle;
      sample = ring_word(phase, (n == 32) ? bubble_at_end : 0);
      if (n == 32) window_step = 1'b0;
    end
    repeat (3) @(negedge clk);
    expected = int'($floor(phase * 10.0)) - int'($floor(start_phase * 10.0));
    difference = int'(count) - expected;
    checks++;
    if (difference > tolerance || difference < -tolerance || illegal) begin
      errors++;
      $display("error: rate %f start %f bubble %0d: count %0d, expected %0d, illegal %b",
               periods_per_cycle, start_phase, bubble_at_end, count, expected, illegal);
    end
  endtask

  initial begin
    int seed;
    seed = 7;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // every end position at both ends of the ring's range
    for (int end_index = 0; end_index < 2; end_index++)
      for (int p = 0; p < 10; p++) begin
        real rate;
        rate = end_index ? 12.0 : 3.0;
        run_window(rate, 3.0 + 0.05, 0, 0);
        run_window(rate + (p * 0.1 + 0.02) / 32.0, 5.0 + p * 0.1 + 0.03, 0, 0);
      end

    // random rates, start phases and counter states
    for (int k = 0; k < 200; k++) begin
      real rate, start;
      rate  = 3.0 + 9.0 * ($unsigned($random(seed)) % 10000) / 10000.0;
      start = 64.0 * ($unsigned($random(seed)) % 100000) / 100000.0;
      run_window(rate, start, 0, 0);
    end

    // one bubble in the last word costs one step at most
    for (int b = -3; b <= 3; b++)
      if (b != 0) run_window(6.13, 2.47, b, 1);

    $display("%0d checks, %0d errors", checks, errors);
    $finish;
  end

endmodule
