// ----------------------------------------------------------------------
// loctherm_cosim.sv    logic wrapper for ngspice d_cosim
// ----------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps the listed nodes onto the ports in their order, leftmost bit
// first. Icarus under d_cosim stalls on a port wider than 32 bits, so the
// outputs take two ports.
module loctherm_cosim (
  input  logic [0:21] inputs,    // clk_ref rst_n en start sample[0:17]
  output logic [0:29] outputs,   // sel[0:8] hold chop s_lo s_hi s_pair temp[0:12] done error ring_on
  output logic [0:13] counts     // count[0:13]
);

  logic [17:0] sample;
  logic [8:0]  sel;
  logic [12:0] temp;
  logic [13:0] count;
  logic        hold, chop, s_lo, s_hi, s_pair, ring_on, done, error;

  for (genvar k = 0; k < 18; k++) assign sample[k] = inputs[4 + k];

  loctherm_logic logic_core (
    .clk_ref (inputs[0]),
    .rst_n   (inputs[1]),
    .en      (inputs[2]),
    .start   (inputs[3]),
    .sample  (sample),
    .sel     (sel),
    .hold    (hold),
    .chop    (chop),
    .s_lo    (s_lo),
    .s_hi    (s_hi),
    .s_pair  (s_pair),
    .ring_on (ring_on),
    .temp    (temp),
    .done    (done),
    .error   (error),
    .count   (count)
  );

  for (genvar k = 0; k < 9; k++)  assign outputs[k]      = sel[k];
  assign outputs[9]  = hold;
  assign outputs[10] = chop;
  assign outputs[11] = s_lo;
  assign outputs[12] = s_hi;
  assign outputs[13] = s_pair;
  for (genvar k = 0; k < 13; k++) assign outputs[14 + k] = temp[k];
  assign outputs[27] = done;
  assign outputs[28] = error;
  assign outputs[29] = ring_on;
  for (genvar k = 0; k < 14; k++) assign counts[k] = count[k];

endmodule
