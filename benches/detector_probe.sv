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

  logic [0:29] pins;
  logic [0:13] counts;

  loctherm_cosim wrapper (
    .inputs  (inputs),
    .outputs (pins),
    .counts  (counts)
  );

  for (genvar k = 0; k < 14; k++) assign outputs[k] = wrapper.logic_core.window_count[k];
  assign outputs[14] = wrapper.logic_core.window_first;
  assign outputs[15] = pins[29];

endmodule
