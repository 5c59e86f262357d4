// ----------------------------------------------------------------------
// loctherm_logic.sv    conversion sequencer of the sensor
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module loctherm_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic [17:0] sample,
  output logic [8:0]  sel,
  output logic        hold,
  output logic        chop,
  output logic        s_lo,
  output logic        s_hi,
  output logic        s_pair,
  output logic        ring_on,
  output logic [12:0] temp,
  output logic        done,
  output logic        error,
  output logic [13:0] count
);

  // ====================================================================
  // Step boundaries, in cycles of clk_ref from the start
  // ====================================================================

  localparam int LO_START      = 0;     // 16 settling, then 32 counted
  localparam int HI_START      = 48;
  localparam int PAIR_START    = 96;
  localparam int SOLVE         = 144;
  localparam int SETTLE        = 16;
  localparam int WINDOW        = 32;
  localparam int RING_LEAD     = 2;     // ring restart ahead of a window's first sample
  localparam int CAPTURE_DELAY = 2;     // last sample to a complete window count
  localparam int SOLVER_CYCLES = 5;     // go to finished, see loctherm_solver

  // done is set on the cycle after the solver finishes
  localparam int SOLVE_GO = SOLVE + CAPTURE_DELAY;
  localparam int LAST     = SOLVE_GO + SOLVER_CYCLES + 1;

  // ====================================================================
  // Host inputs
  // ====================================================================

  // en and start come from the host, asynchronous to clk_ref
  logic [1:0] en_sync, start_sync;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      en_sync    <= '0;
      start_sync <= '0;
    end else begin
      en_sync    <= {en_sync[0], en};
      start_sync <= {start_sync[0], start};
    end

  // A start that was already high when en rose must fall and rise again, so a start held
  // high never launches a conversion while the bias is still starting.
  logic armed, launch;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)              armed <= 1'b0;
    else if (!en_sync[1])    armed <= 1'b0;
    else if (!start_sync[1]) armed <= 1'b1;

  assign launch = en_sync[1] & start_sync[1] & armed;

  // ====================================================================
  // Sequencer
  // ====================================================================

  logic       busy, busy_next;
  logic [7:0] cycle, cycle_next;
  logic [3:0] base, base_next;

  always_comb begin
    busy_next  = busy;
    cycle_next = cycle;
    base_next  = base;
    if (!busy) begin
      if (launch) begin
        busy_next  = 1'b1;
        cycle_next = '0;
      end
    end else if (cycle == 8'(LAST)) begin
      base_next  = (base == 4'd8) ? 4'd0 : base + 4'd1;
      busy_next  = launch;
      cycle_next = '0;
    end else begin
      cycle_next = cycle + 8'd1;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      busy  <= 1'b0;
      cycle <= '0;
      base  <= '0;
    end else begin
      busy  <= busy_next;
      cycle <= cycle_next;
      base  <= base_next;
    end

  // Mode lines change only where a settling time begins
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      s_lo   <= 1'b1;
      s_hi   <= 1'b0;
      s_pair <= 1'b0;
    end else begin
      s_lo   <= !busy_next || cycle_next <  8'(HI_START);
      s_hi   <=  busy_next && cycle_next >= 8'(HI_START) && cycle_next < 8'(PAIR_START);
      s_pair <=  busy_next && cycle_next >= 8'(PAIR_START);
    end

  // ====================================================================
  // Ring enable
  // ====================================================================

  function automatic logic ring_runs(input logic [7:0] c, input int step_start);
    return c >= 8'(step_start + SETTLE - RING_LEAD) && c <= 8'(step_start + SETTLE + WINDOW);
  endfunction

  // ring_on falls one edge after the window's last sample, so the stop never races the
  // latch bank's clock tree on that sample.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ring_on <= 1'b0;
    else        ring_on <= busy_next && (ring_runs(cycle_next, LO_START) || ring_runs(cycle_next, HI_START)
                                      || ring_runs(cycle_next, PAIR_START));

  // ====================================================================
  // Detector windows
  // ====================================================================

  // Flags name the sample that the latch bank takes at the next rising edge.
  function automatic logic first_of(input logic [7:0] c, input int step_start);
    return c == 8'(step_start + SETTLE - 1);
  endfunction

  function automatic logic counted(input logic [7:0] c, input int step_start);
    return c >= 8'(step_start + SETTLE) && c < 8'(step_start + SETTLE + WINDOW);
  endfunction

  logic window_first, window_step, illegal;
  logic [13:0] window_count;

  assign window_first = busy && (first_of(cycle, LO_START) || first_of(cycle, HI_START) || first_of(cycle, PAIR_START));
  assign window_step  = busy && (counted(cycle, LO_START) || counted(cycle, HI_START) || counted(cycle, PAIR_START));

  loctherm_detector detector (
    .clk          (clk_ref),
    .rst_n        (rst_n),
    .sample       (sample),
    .window_first (window_first),
    .window_step  (window_step),
    .count        (window_count),
    .illegal      (illegal)
  );

  logic [13:0] n1, n2;
  logic        any_illegal;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      n1          <= '0;
      n2          <= '0;
      any_illegal <= 1'b0;
      count       <= '0;
    end else if (busy) begin
      if (cycle == 8'(HI_START + CAPTURE_DELAY)) begin
        n1          <= window_count;
        count       <= window_count;
        any_illegal <= illegal;
      end
      if (cycle == 8'(PAIR_START + CAPTURE_DELAY)) begin
        n2          <= window_count;
        count       <= window_count;
        any_illegal <= any_illegal | illegal;
      end
      if (cycle == 8'(SOLVE + CAPTURE_DELAY)) begin
        count       <= window_count;
        any_illegal <= any_illegal | illegal;
      end
    end

  // ====================================================================
  // Pair control
  // ====================================================================

  loctherm_dem dem (
    .clk         (clk_ref),
    .rst_n       (rst_n),
    .active      (busy),
    .cycle       (cycle),
    .base        (base),
    .active_next (busy_next),
    .cycle_next  (cycle_next),
    .base_next   (base_next),
    .sel         (sel),
    .hold        (hold),
    .chop        (chop)
  );

  // ====================================================================
  // Enable watch
  // ====================================================================

  // A fall of en, even for one cycle, may have upset the bias, so the conversion ends with error.
  logic starting, en_lost;

  assign starting = busy_next && (!busy || cycle == 8'(LAST));

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)                   en_lost <= 1'b0;
    else if (starting)            en_lost <= 1'b0;
    else if (busy && !en_sync[1]) en_lost <= 1'b1;

  // ====================================================================
  // Solver and outputs
  // ====================================================================

  logic        solve_go, finished, rejected;
  logic [12:0] solved;

  // The pair count goes to the solver straight from the detector, in the cycle it completes.
  assign solve_go = busy && cycle == 8'(SOLVE_GO);

  loctherm_solver solver (
    .clk         (clk_ref),
    .rst_n       (rst_n),
    .go          (solve_go),
    .n1          (n1),
    .n2          (n2),
    .n3          (window_count),
    .finished    (finished),
    .rejected    (rejected),
    .temperature (solved)
  );

  // The solver holds rejected and temperature after it finishes, and on the accepted path it
  // finishes in the cycle before done. A temperature is taken only in that cycle, so a solver
  // whose latency no longer matches SOLVER_CYCLES ends every conversion with error.
  logic conversion_bad;

  assign conversion_bad = rejected | !finished | any_illegal | en_lost | !en_sync[1];

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      temp  <= '0;
      done  <= 1'b0;
      error <= 1'b0;
    end else begin
      done <= busy && cycle_next == 8'(LAST);
      if (busy && cycle_next == 8'(LAST)) begin
        error <= conversion_bad;
        if (!conversion_bad) temp <= solved;
      end
    end

endmodule
