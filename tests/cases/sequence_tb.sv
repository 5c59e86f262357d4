// ----------------------------------------------------------------------
// sequence_tb.sv    whole conversions against an ideal ring
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module sequence_tb;

  `include "loctherm_curve.svh"

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic [17:0] sample = '0;
  logic [8:0]  sel;
  logic        hold, chop, s_lo, s_hi, s_pair;
  logic [12:0] temp;
  logic        done, error;
  logic [13:0] count;

  loctherm_logic dut (.*);

  always #31.25 clk_ref = ~clk_ref;

  // ====================================================================
  // Ideal ring, in periods per cycle of clk_ref for each mode
  // ====================================================================

  real rate_lo = 5.0517, rate_hi = 8.4623, rate_pair = 6.6613;
  real phase = 0.37;

  function automatic logic [3:0] gray(input int value);
    return 4'(value ^ (value >> 1));
  endfunction

  function automatic logic [17:0] ring_word(input real at);
    int p, counter, copy;
    logic [9:0] w;
    p = int'($floor((at - $floor(at)) * 10.0));
    counter = int'($floor(at)) % 16;
    copy    = int'($floor(at - 0.5)) % 16;
    w = '0;
    for (int k = 0; k < 5; k++) w[(p - k + 10) % 10] = 1'b1;
    return {gray(copy), gray(counter), w};
  endfunction

  // The latch bank shows the word of each rising edge shortly after it.
  always @(posedge clk_ref) begin
    phase = phase + (s_pair ? rate_pair : (s_hi ? rate_hi : rate_lo));
    #1 sample = ring_word(phase);
  end

  // ====================================================================
  // Checks
  // ====================================================================

  int checks = 0, errors = 0;

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      $display("error: %s", what);
    end
  endtask

  // A window of 32 cycles holds 320 steps a period per cycle, within one step.
  task automatic expect_near(input int value, input real expected, input string name);
    expect_true(real'(value) > expected - 1.5 && real'(value) < expected + 1.5,
                $sformatf("%s %0d, expected %f", name, value, expected));
  endtask

  // Counts are read from the count pin while it holds each window's count.
  int n1, n2, n3;

  task automatic read_counts;
    n1 = -1;
    n2 = -1;
    n3 = -1;
    @(posedge s_hi);
    repeat (8) @(negedge clk_ref);
    n1 = count;
    @(posedge s_pair);
    repeat (8) @(negedge clk_ref);
    n2 = count;
    @(posedge done);
    @(negedge clk_ref);
    n3 = count;
  endtask

  function automatic real curve(input real r);
    return (real'(CURVE_K0) + real'(CURVE_K1) * r + real'(CURVE_K2) * r * r) / 4096.0;
  endfunction

  initial begin
    int launch_cycle, cycles;
    real r, expected_c, read_c, first_c;
    logic [42:0] outputs;

    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first.
    outputs = {sel, hold, chop, s_lo, s_hi, s_pair, temp, done, error, count};
    expect_true(!$isunknown(outputs), $sformatf("unknown output after reset: %b", outputs));
    en = 1'b1;
    repeat (2) @(negedge clk_ref);

    // first conversion, a good ring
    start = 1'b1;
    fork
      read_counts;
      begin
        cycles = 0;
        @(posedge s_lo);
        while (!done) begin
          @(posedge clk_ref);
          cycles++;
        end
      end
    join
    start = 1'b0;
    expect_true(cycles == 160, $sformatf("done %0d cycles after s_lo, expected 160", cycles));
    expect_true(!error, "error set on a good ring");
    expect_near(n1, 320.0 * rate_lo, "n1");
    expect_near(n2, 320.0 * rate_hi, "n2");
    expect_near(n3, 320.0 * rate_pair, "n3");
    r = real'(n3 - n1) / real'(n2 - n1);
    expected_c = curve(r);
    read_c = real'($signed(temp)) / 16.0;
    expect_true(read_c > expected_c - 0.0626 && read_c < expected_c + 0.0626,
                $sformatf("temp %f C, the curve gives %f C", read_c, expected_c));
    first_c = read_c;

    // second conversion, the ring stops in the pair window
    rate_pair = 0.0;
    repeat (4) @(negedge clk_ref);
    start = 1'b1;
    @(posedge done);
    @(negedge clk_ref);
    start = 1'b0;
    expect_true(error, "no error with a stopped ring");
    expect_true(real'($signed(temp)) / 16.0 == first_c, "temp moved on an error");

    $display("%0d checks, %0d errors", checks, errors);
    $finish;
  end

  initial begin
    #40us;
    $display("error: time-out");
    $display("%0d checks, %0d errors", checks, errors + 1);
    $finish;
  end

endmodule
