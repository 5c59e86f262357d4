// ----------------------------------------------------------------------
// loctherm_detector.sv    phase word decoder and count accumulator
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module loctherm_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [17:0] sample,      // latch bank: phases, counter, copy
  input  logic        window_first,
  input  logic        window_step,
  output logic [13:0] count,
  output logic        illegal
);

  // ====================================================================
  // Registered latch bank word
  // ====================================================================

  logic [17:0] word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word <= '0;
    else        word <= sample;

  // ====================================================================
  // Ring position from the ten phases
  // ====================================================================

  // Ideal word at position p: ones on phases p-4 .. p (cyclic).
  function automatic logic [9:0] ideal_word(input int p);
    logic [9:0] w;
    w = '0;
    for (int k = 0; k < 5; k++) w[(p - k + 10) % 10] = 1'b1;
    return w;
  endfunction

  function automatic int ones(input logic [9:0] w);
    int n;
    n = 0;
    for (int k = 0; k < 10; k++) n += w[k];
    return n;
  endfunction

  // An exact match wins. Otherwise one bubble (a single bit off an ideal word) is accepted. A
  // word one bit off two neighbouring positions resolves to the earlier one, which at the wrap
  // is 9, so the pick is the match whose predecessor does not match.
  logic [3:0] position;
  logic       legal;

  always_comb begin
    logic [9:0] exact, near;
    for (int p = 0; p < 10; p++) begin
      exact[p] = ones(word[9:0] ^ ideal_word(p)) == 0;
      near[p]  = ones(word[9:0] ^ ideal_word(p)) == 1;
    end
    position = '0;
    for (int p = 0; p < 10; p++)
      if (near[p] && !near[(p + 9) % 10]) position = 4'(p);
    for (int p = 0; p < 10; p++)
      if (exact[p]) position = 4'(p);
    legal = |exact || |near;
  end

  // ====================================================================
  // Coarse count
  // ====================================================================

  function automatic logic [3:0] gray_to_binary(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    for (int k = 2; k >= 0; k--) b[k] = b[k + 1] ^ g[k];
    return b;
  endfunction

  logic [3:0] counter_binary, copy_binary, periods;

  assign counter_binary = gray_to_binary(word[13:10]);
  assign copy_binary    = gray_to_binary(word[17:14]);

  // The copy loads on ph5, so it trails the counter by one only from ph0 to ph5.
  always_comb
    if (position <= 4'd2)      periods = copy_binary + 4'd1;
    else if (position <= 4'd7) periods = counter_binary;
    else                       periods = copy_binary;

  // ====================================================================
  // Accumulator
  // ====================================================================

  logic [7:0] phase_now, phase_last, advance;
  logic [8:0] advance_wide;

  assign phase_now    = 8'(periods * 10 + position);
  assign advance_wide = {1'b0, phase_now} + 9'd160 - {1'b0, phase_last};
  assign advance      = (advance_wide >= 9'd160) ? 8'(advance_wide - 9'd160) : advance_wide[7:0];

  // A legal ring advances 30 to 120 steps a sample. The bounds leave 20% either side, and the
  // ceiling stays below 160 so that a ring of 16 to 18 periods a cycle, which the modulo reads
  // as 0 to 23 steps, still falls under the floor.
  localparam logic [7:0] ADVANCE_MIN = 8'd24;
  localparam logic [7:0] ADVANCE_MAX = 8'd144;

  logic out_of_range;

  assign out_of_range = advance < ADVANCE_MIN || advance > ADVANCE_MAX;

  // The window flags are delayed by two cycles, one for the latch bank and one for the word register.
  logic [1:0] first_pipe, step_pipe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first_pipe <= '0;
      step_pipe  <= '0;
      phase_last <= '0;
      count      <= '0;
      illegal    <= 1'b0;
    end else begin
      first_pipe <= {first_pipe[0], window_first};
      step_pipe  <= {step_pipe[0], window_step};
      phase_last <= phase_now;
      if (first_pipe[1]) begin
        count   <= '0;
        illegal <= !legal;
      end else if (step_pipe[1]) begin
        count   <= count + 14'(advance);
        illegal <= illegal | !legal | out_of_range;
      end
    end

endmodule
