// ----------------------------------------------------------------------
// loctherm_solver.sv    count checks, gain and offset, curve
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module loctherm_solver (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic [13:0] n1,          // low reference
  input  logic [13:0] n2,          // high reference
  input  logic [13:0] n3,          // pair
  output logic        finished,
  output logic        rejected,
  output logic [12:0] temperature  // 1/16 C, two's complement
);

  `include "loctherm_curve.svh"

  // ====================================================================
  // Count checks
  // ====================================================================

  localparam logic signed [15:0] N1_FLOOR = 16'sd256;   // a stopped or stalled ring
  localparam logic signed [15:0] SPAN_MIN = 16'sd440;   // half the slowest corner's span

  logic signed [15:0] span, offset;
  logic               counts_ok;

  assign span   = $signed({2'b00, n2}) - $signed({2'b00, n1});
  assign offset = $signed({2'b00, n3}) - $signed({2'b00, n1});

  // offset must lie between -0.2 and 1.3 spans
  assign counts_ok = ($signed({2'b00, n1}) >= N1_FLOOR) && (span >= SPAN_MIN)
                  && (5 * 20'(offset) >= -20'(span)) && (10 * 20'(offset) <= 13 * 20'(span));

  // ====================================================================
  // Ratio r = offset / span, 14 fraction bits, seven bits a cycle
  // ====================================================================

  // Seven chained 16-bit compare-subtracts settle well inside the 62.5 ns cycle.
  localparam int STEP_BITS = 7;

  typedef enum logic [1:0] {IDLE, DIVIDE, CURVE, FINISH} state_t;

  state_t               state;
  logic [1:0]           steps;
  logic [15:0]          remainder, divisor;
  logic [14:0]          quotient;
  logic                 negative;
  logic [15:0]          step_remainder;
  logic [STEP_BITS-1:0] step_bits;

  // Each stage shifts the remainder left and subtracts the divisor where it fits.
  always_comb begin
    logic [16:0] shifted;
    step_remainder = remainder;
    for (int k = STEP_BITS - 1; k >= 0; k--) begin
      shifted        = {step_remainder, 1'b0};
      step_bits[k]   = shifted >= {1'b0, divisor};
      step_remainder = step_bits[k] ? 16'(shifted - {1'b0, divisor}) : 16'(shifted);
    end
  end

  // ====================================================================
  // Curve, temperature = K0 + K1 r + K2 r^2 in 1/4096 C
  // ====================================================================

  logic signed [15:0] ratio;
  logic signed [15:0] ratio_squared;       // r^2, 14 fraction bits
  logic signed [47:0] linear_term, square_term, sum;

  assign square_term = (48'(CURVE_K2) * 48'(ratio_squared)) >>> 14;
  assign sum         = 48'(CURVE_K0) + linear_term + square_term;

  assign ratio = negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      steps         <= '0;
      remainder     <= '0;
      divisor       <= '0;
      quotient      <= '0;
      negative      <= 1'b0;
      ratio_squared <= '0;
      linear_term   <= '0;
      finished      <= 1'b0;
      rejected      <= 1'b0;
      temperature   <= '0;
    end else begin
      finished <= 1'b0;
      case (state)
        IDLE:
          if (go) begin
            if (!counts_ok) begin
              rejected <= 1'b1;
              finished <= 1'b1;
            end else begin
              // integer bit first; r lies below 1.3
              negative <= offset < 0;
              divisor  <= span;
              if ((offset < 0 ? -offset : offset) >= span) begin
                remainder <= (offset < 0 ? -offset : offset) - span;
                quotient  <= 15'h4000;
              end else begin
                remainder <= (offset < 0 ? -offset : offset);
                quotient  <= '0;
              end
              steps <= 2'd2;
              state <= DIVIDE;
            end
          end

        DIVIDE: begin
          remainder <= step_remainder;
          quotient  <= quotient | (15'(step_bits) << (STEP_BITS * (steps - 2'd1)));
          if (steps == 2'd1) state <= CURVE;
          steps <= steps - 2'd1;
        end

        CURVE: begin
          ratio_squared <= 16'((32'(ratio) * 32'(ratio)) >>> 14);
          linear_term   <= (48'(CURVE_K1) * 48'(ratio)) >>> 14;
          state         <= FINISH;
        end

        FINISH: begin
          temperature <= 13'((sum + 48'sd128) >>> 8);
          rejected    <= 1'b0;
          finished    <= 1'b1;
          state       <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
