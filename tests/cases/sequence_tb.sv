// ----------------------------------------------------------------------
// sequence_tb.sv    whole conversions against an ideal ring
// ----------------------------------------------------------------------

`timescale 1ns/1ps

// A plusarg picks the case: +conversion, +ring_on, +enable_drop, +start_edge, +back_to_back,
// +ring_stall or +reset_select.
module sequence_tb;

  `include "loctherm_curve.svh"
  `include "ideal_ring.svh"

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic [17:0] sample = '0;
  logic [8:0]  sel;
  logic        hold, chop, s_lo, s_hi, s_pair, ring_on;
  logic [12:0] temp;
  logic        done, error;
  logic [13:0] count;

  loctherm_logic dut (.*);

  always #31.25 clk_ref = ~clk_ref;

  localparam int LENGTH = 153;       // cycles of a conversion
  localparam int DONE_CYCLE = 152;
  localparam int RING_RISE = 14;     // first ring_on rise within a conversion

  // ====================================================================
  // Ideal ring, in periods per cycle of clk_ref for each mode
  // ====================================================================

  real rate_lo = 5.0517, rate_hi = 8.4623, rate_pair = 6.6613;
  real phase = 0.37;
  real override = -1.0;       // periods of the next cycle, when not negative

  // The ring advances over a cycle only while ring_on is high, and ignores en, so only the
  // logic's own checks can flag a fall of en. The latch bank shows the word of each rising
  // edge shortly after it.
  always @(posedge clk_ref) begin
    if (ring_on)
      phase = phase + ((override >= 0.0) ? override : (s_pair ? rate_pair : (s_hi ? rate_hi : rate_lo)));
    #1 sample = ring_word(phase, 0);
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

  function automatic real curve(input real r);
    return (real'(CURVE_K0) + real'(CURVE_K1) * r + real'(CURVE_K2) * r * r) / 4096.0;
  endfunction

  function automatic real celsius(input logic [12:0] code);
    return real'($signed(code)) / 16.0;
  endfunction

  // Temperature the curve gives for the ideal ring's rates
  function automatic real ideal_temperature;
    return curve((rate_pair - rate_lo) / (rate_hi - rate_lo));
  endfunction

  task automatic expect_good(input string what);
    expect_true(!error, $sformatf("%s: error set on a good ring", what));
    expect_true(celsius(temp) > ideal_temperature() - 0.2 && celsius(temp) < ideal_temperature() + 0.2,
                $sformatf("%s: temp %f C, the curve gives %f C", what, celsius(temp), ideal_temperature()));
  endtask

  task automatic expect_rejected(input string what, input logic [12:0] kept);
    expect_true(error, $sformatf("%s: no error", what));
    expect_true(temp == kept, $sformatf("%s: temp moved from %f to %f C", what, celsius(kept), celsius(temp)));
  endtask

  // ====================================================================
  // Host
  // ====================================================================

  int edges = 0;
  always @(posedge clk_ref) edges++;

  // Edges from the launch edge of start to done, -1 on a time-out
  int latency;

  // One conversion from a fresh rising edge of start; start falls again four cycles later.
  task automatic convert;
    int launched;
    @(negedge clk_ref);
    start = 1'b1;
    launched = edges + 1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    latency = -1;
    fork : wait_done
      begin
        @(posedge done);
        latency = edges - launched;
      end
      begin
        repeat (2 * LENGTH) @(posedge clk_ref);
      end
    join_any
    disable wait_done;
    expect_true(latency >= 0, "no done after start");
    @(negedge clk_ref);
  endtask

  // Waits n cycles after the k-th rise of ring_on in the running conversion, then acts at
  // the next falling edge.
  task automatic after_ring_rise(input int k, input int n);
    repeat (k) @(posedge ring_on);
    repeat (n) @(posedge clk_ref);
    @(negedge clk_ref);
  endtask

  task automatic reset_and_enable;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    en = 1'b1;
    repeat (4) @(negedge clk_ref);
  endtask

  // ====================================================================
  // ring_on against the window samples
  // ====================================================================

  // ring_on over the cycle that ends at an edge must be high exactly when that edge, the
  // next one or the one before takes a window sample.
  logic watch_ring = 1'b0;
  logic last_ran = 1'b0, last_sampled = 1'b0, earlier_sampled = 1'b0, have_last = 1'b0;
  int   ring_cycles = 0, sample_edges = 0;

  always @(posedge clk_ref) if (watch_ring) begin
    logic sampled;
    sampled = dut.window_first | dut.window_step;
    if (have_last)
      expect_true(last_ran === (earlier_sampled | last_sampled | sampled),
                  $sformatf("ring_on %b in the cycle before edge %0d, samples before it %b, at it %b and after it %b",
                            last_ran, edges, earlier_sampled, last_sampled, sampled));
    ring_cycles  += int'(ring_on);
    sample_edges += int'(sampled);
    last_ran     = ring_on;
    earlier_sampled = (last_sampled === 1'b1);
    last_sampled = sampled;
    have_last    = 1'b1;
  end

  // ====================================================================
  // sel one-hot
  // ====================================================================

  logic watch_sel = 1'b0;
  int   sel_changes = 0;

  function automatic int ones(input logic [8:0] v);
    int n;
    n = 0;
    for (int k = 0; k < 9; k++) n += int'(v[k] === 1'b1);
    return n;
  endfunction

  always @(sel or posedge clk_ref or negedge clk_ref) if (watch_sel) begin
    #0.1 expect_true(ones(sel) == 1 && !$isunknown(sel),
                     $sformatf("sel %b at %t with rst_n %b", sel, $realtime, rst_n));
    sel_changes++;
  end

  // ====================================================================
  // Scenarios
  // ====================================================================

  logic [12:0] kept;

  // Icarus compares strings in a case statement wrongly, so the scenario becomes a number.
  string names[7] = '{"conversion", "ring_on", "enable_drop", "start_edge", "back_to_back",
                      "ring_stall", "reset_select"};
  int picked;
  logic [42:0] outputs;

  initial begin
    picked = -1;
    for (int k = 0; k < 7; k++)
      if ($test$plusargs(names[k])) picked = k;
    if (picked >= 0) $display("scenario %s", names[picked]);

    case (picked)

      // Counts, temperature and length of a good conversion, then a stopped ring
      0: begin   // conversion
        int n1, n2, n3;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first.
        outputs = {sel, hold, chop, s_lo, s_hi, s_pair, ring_on, temp, done, error, count[13:1]};
        expect_true(!$isunknown(outputs) && !$isunknown(count[0]),
                    $sformatf("unknown output after reset: %b", outputs));
        en = 1'b1;
        repeat (2) @(negedge clk_ref);
        fork
          convert;
          begin
            @(posedge s_hi);
            repeat (8) @(negedge clk_ref);
            n1 = count;
            @(posedge s_pair);
            repeat (8) @(negedge clk_ref);
            n2 = count;
            @(posedge done);
            #1 n3 = count;
          end
        join
        // start at edge 0, two synchroniser edges, then cycles 0 to DONE_CYCLE
        expect_true(latency == DONE_CYCLE + 2,
                    $sformatf("done %0d edges after start, expected %0d", latency, DONE_CYCLE + 2));
        expect_near(n1, 320.0 * rate_lo, "n1");
        expect_near(n2, 320.0 * rate_hi, "n2");
        expect_near(n3, 320.0 * rate_pair, "n3");
        expect_true(celsius(temp) > curve(real'(n3 - n1) / real'(n2 - n1)) - 0.0626
                 && celsius(temp) < curve(real'(n3 - n1) / real'(n2 - n1)) + 0.0626,
                    $sformatf("temp %f C, the curve gives %f C", celsius(temp),
                              curve(real'(n3 - n1) / real'(n2 - n1))));
        expect_good("good ring");
        kept = temp;

        rate_pair = 0.0;
        convert;
        expect_rejected("ring stopped in the pair window", kept);
      end

      // ring_on from reset through idle time, single and back-to-back conversions
      1: begin   // ring_on
        watch_ring = 1'b1;
        repeat (5) @(negedge clk_ref);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (20) @(negedge clk_ref);
        convert;
        expect_good("first conversion");
        repeat (30) @(negedge clk_ref);
        start = 1'b1;
        repeat (2) @(posedge done);
        @(negedge clk_ref);
        start = 1'b0;
        @(posedge done);
        expect_good("back-to-back conversion");
        repeat (30) @(negedge clk_ref);
        expect_true(ring_cycles == 4 * 105, $sformatf("ring_on high %0d cycles in 4 conversions, expected %0d",
                                                      ring_cycles, 4 * 105));
        expect_true(sample_edges == 4 * 99, $sformatf("%0d window samples in 4 conversions, expected %0d",
                                                      sample_edges, 4 * 99));
      end

      // en low for one cycle in each step
      2: begin   // enable_drop
        string steps[5];
        int rises[5], wait_cycles[5];
        steps = '{"low reference", "high reference", "dVbe", "solve", "solve at its last edge"};
        // en is low at the edge that begins cycle 21, 69, 117, 146 or 150, the last that counts.
        rises       = '{1, 2, 3, 3, 3};
        wait_cycles = '{6, 6, 6, 35, 39};
        reset_and_enable;
        convert;
        expect_good("before the drops");
        kept = temp;
        for (int k = 0; k < 5; k++) begin
          fork
            convert;
            begin
              after_ring_rise(rises[k], wait_cycles[k]);
              en = 1'b0;
              @(negedge clk_ref);
              en = 1'b1;
            end
          join
          expect_true(latency == DONE_CYCLE + 2, $sformatf("en low in %s: done after %0d edges", steps[k], latency));
          expect_rejected($sformatf("en low in %s", steps[k]), kept);
        end
        convert;
        expect_good("after the drops");
      end

      // start held high while en rises
      3: begin   // start_edge
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        start = 1'b1;
        repeat (4) @(negedge clk_ref);
        en = 1'b1;
        fork : held
          begin
            @(posedge ring_on or posedge done or negedge s_lo);
            expect_true(1'b0, "a conversion launched with start held high while en rose");
          end
          repeat (3 * LENGTH) @(negedge clk_ref);
        join_any
        disable held;
        start = 1'b0;
        repeat (2) @(negedge clk_ref);
        convert;
        expect_true(latency == DONE_CYCLE + 2, $sformatf("done %0d edges after a fresh start", latency));
        expect_good("fresh start");

        // en falling and rising again disarms a held start the same way
        start = 1'b1;
        @(posedge done);
        @(negedge clk_ref);
        en = 1'b0;
        @(negedge clk_ref);
        en = 1'b1;
        fork : held_again
          begin
            @(posedge done);
            #1 expect_true(error, "no error on the conversion during which en fell");
            @(posedge ring_on or posedge done);
            expect_true(1'b0, "a conversion launched with start held high while en rose again");
          end
          repeat (3 * LENGTH) @(negedge clk_ref);
        join_any
        disable held_again;
        start = 1'b0;
      end

      // start held high, then dropped on either side of the last edge that counts
      4: begin   // back_to_back
        int last_done, period, conversions;
        reset_and_enable;
        start = 1'b1;
        @(posedge done);
        last_done = edges;
        for (int k = 0; k < 2; k++) begin
          @(posedge done);
          period = edges - last_done;
          last_done = edges;
          expect_true(period == LENGTH, $sformatf("done to done %0d edges, expected %0d", period, LENGTH));
          expect_good($sformatf("back-to-back conversion %0d", k + 2));
        end

        // Low at the edge that begins cycle DONE_CYCLE - 1: this conversion is the last.
        after_ring_rise(1, DONE_CYCLE - 1 - RING_RISE - 1);
        start = 1'b0;
        @(posedge done);
        @(negedge clk_ref);
        conversions = 0;
        repeat (2 * LENGTH) @(negedge clk_ref) conversions += int'(done);
        expect_true(conversions == 0, $sformatf("%0d conversions after start fell in time", conversions));

        // Low only after that edge: exactly one more conversion follows.
        start = 1'b1;
        after_ring_rise(1, DONE_CYCLE - 1 - RING_RISE);
        start = 1'b0;
        @(posedge done);
        @(negedge clk_ref);
        conversions = 0;
        repeat (2 * LENGTH) @(negedge clk_ref) conversions += int'(done);
        expect_true(conversions == 1, $sformatf("%0d conversions after start fell late, expected 1", conversions));
        expect_good("conversion after a late fall of start");
      end

      // A ring that stalls for one sample in each window, and one that runs too fast
      5: begin   // ring_stall
        string windows[4];
        real periods[4];
        windows = '{"low reference", "high reference", "dVbe", "high reference"};
        periods = '{0.0, 0.0, 0.0, 15.5};
        reset_and_enable;
        convert;
        expect_good("before the stalls");
        kept = temp;
        for (int k = 0; k < 4; k++) begin
          fork
            convert;
            begin
              after_ring_rise(k < 3 ? k + 1 : 2, 12);
              override = periods[k];
              @(negedge clk_ref);
              override = -1.0;
            end
          join
          expect_rejected($sformatf("ring at %.1f periods for one sample in the %s window",
                                    periods[k], windows[k]), kept);
        end
        convert;
        expect_good("after the stalls");
      end

      // Exactly one unit on force_a in reset and at every edge after it
      6: begin   // reset_select
        en = 1'b1;
        rst_n = 1'b1;
        #5 rst_n = 1'b0;
        #1 expect_true(sel == 9'b0_0000_0001, $sformatf("sel %b in reset, expected unit 0", sel));
        watch_sel = 1'b1;
        repeat (4) @(negedge clk_ref);
        expect_true(sel == 9'b0_0000_0001 && !hold && !chop,
                    $sformatf("sel %b hold %b chop %b in reset", sel, hold, chop));
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        convert;
        expect_good("after reset");

        // reset in the middle of the dVbe count
        fork
          convert;
          begin
            after_ring_rise(3, 10);
            rst_n = 1'b0;
          end
        join_any
        #1 expect_true(sel == 9'b0_0000_0001, $sformatf("sel %b after a reset in the dVbe count", sel));
        repeat (4) @(negedge clk_ref);
        disable fork;
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);
        convert;
        expect_good("after the second reset");
        expect_true(sel_changes > 2 * LENGTH, $sformatf("sel watched only %0d times", sel_changes));
      end

      default: expect_true(1'b0, "no known scenario given");
    endcase

    $display("%0d checks, %0d errors", checks, errors);
    $finish;
  end

  initial begin
    #200us;
    $display("error: time-out");
    $display("%0d checks, %0d errors", checks, errors + 1);
    $finish;
  end

endmodule
