// ----------------------------------------------------------------------
// loctherm_dem.sv    pair unit rotation, chop and sense hold
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module loctherm_dem (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,       // a conversion is running
  input  logic [7:0] cycle,        // cycle of the conversion, valid while active
  input  logic [3:0] base,         // unit that opens this conversion's count
  input  logic       active_next,  // the same three after the next rising edge
  input  logic [7:0] cycle_next,
  input  logic [3:0] base_next,
  output logic [8:0] sel,
  output logic       hold,
  output logic       chop
);

  // ====================================================================
  // Timing in half-cycles of clk_ref
  // ====================================================================

  // The count of the pair starts at cycle 112; h counts half-cycles from there.
  localparam int COUNT_START = 112;

  // Half-cycles where the unit or the chop state changes
  function automatic logic is_change(input int h);
    case (h)
      -32, -28, -21, -14, -7, 0, 8, 15, 22, 29, 32, 36, 43, 50, 57: return 1'b1;
      default:                                                  return 1'b0;
    endcase
  endfunction

  typedef struct packed {
    logic [8:0] sel;
    logic       hold;
    logic       chop;
  } dem_state_t;

  function automatic logic [8:0] unit_select(input logic [3:0] b, input int offset);
    int u;
    u = (int'(b) + offset) % 9;
    return 9'(1) << u;
  endfunction

  // Unit offset and chop at half-cycle h. Before the count the last four units run again in
  // the second chop state, so the V-to-I enters the count in the state it leaves it.
  function automatic dem_state_t state_at(input logic on, input logic [3:0] b, input int h);
    dem_state_t s;
    int offset;
    logic chopped;
    logic edge_near;
    offset  = 0;
    chopped = 1'b0;
    if (!on || h < -32) begin
      offset  = 0;
      chopped = 1'b0;
    end else if (h < -28) begin
      offset  = 4;
      chopped = 1'b1;
    end else if (h < 0) begin
      offset  = 5 + (h + 28) / 7;
      chopped = 1'b1;
    end else if (h < 8) begin
      offset  = 0;
      chopped = 1'b0;
    end else if (h < 64) begin
      offset  = 1 + (h - 8) / 7;
      chopped = (h >= 32);
    end else begin
      offset  = 8;
      chopped = 1'b1;
    end

    // Sense held from the half-cycle before a change to the half-cycle after it
    edge_near = on && (is_change(h + 1) || is_change(h));

    s.sel  = unit_select(b, offset);
    s.hold = edge_near;
    s.chop = chopped;
    return s;
  endfunction

  // ====================================================================
  // Double-edge registers
  // ====================================================================

  // Each output is the XOR of a rising-edge and a falling-edge register, so it can change
  // on either edge of clk_ref without a glitch.
  dem_state_t rise_reg, fall_reg, rise_next, fall_next;

  // Reset puts unit 0 on force_a, as state_at does for base 0 while idle, so no pair node
  // floats while rst_n is low with en high.
  localparam dem_state_t RESET_STATE = {9'b0_0000_0001, 1'b0, 1'b0};   // sel, hold, chop

  // The rising edge opens the even half-cycle of the cycle that it starts.
  assign rise_next = state_at(active_next, base_next, 2 * int'(cycle_next) - 2 * COUNT_START) ^ fall_reg;
  assign fall_next = state_at(active, base, 2 * int'(cycle) + 1 - 2 * COUNT_START) ^ rise_reg;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_reg <= RESET_STATE;
    else        rise_reg <= rise_next;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_reg <= '0;
    else        fall_reg <= fall_next;

  assign {sel, hold, chop} = rise_reg ^ fall_reg;

endmodule
