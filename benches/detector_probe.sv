// ----------------------------------------------------------------------
// detector_probe.sv    logic wrapper exposing the running window count
// ----------------------------------------------------------------------

`timescale 1ns/1ps

// The detector bench compares the accumulator with the ring's own steps at
// every sample of a window, so this wrapper brings the running count out in
// place of the pins, which only show a finished window.
module detector_probe (
  input  logic [0:21] inputs,    // clk_ref rst_n en start sample[0:17]
  output logic [0:15] outputs    // running[0:13] window_first ring_on
);

  logic [17:0] sample;
  logic [8:0]  sel;
  logic [12:0] temp;
  logic [13:0] count;
  logic        hold, chop, s_lo, s_hi, s_pair, done, error, ring_on;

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

  for (genvar k = 0; k < 14; k++) assign outputs[k] = logic_core.window_count[k];
  assign outputs[14] = logic_core.window_first;
  assign outputs[15] = ring_on;

endmodule
