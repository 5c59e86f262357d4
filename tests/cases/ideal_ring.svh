// ----------------------------------------------------------------------
// ideal_ring.svh    ideal ring words for the logic testbenches
// ----------------------------------------------------------------------

// Included inside a testbench module. Phase is in periods of the ring.

function automatic logic [3:0] gray(input int value);
  return 4'(value ^ (value >> 1));
endfunction

// Counter and copy as the cells hold them, the copy loading half a period after the counter.
// bubble: 0 none, else flips phase (p + bubble) mod 10, so 1 to 10 reach every phase.
function automatic logic [17:0] ring_word(input real phase, input int bubble);
  int p, counter, copy;
  logic [9:0] w;
  p       = int'($floor((phase - $floor(phase)) * 10.0));
  counter = int'($floor(phase)) % 16;
  copy    = int'($floor(phase - 0.5)) % 16;
  w = '0;
  for (int k = 0; k < 5; k++) w[(p - k + 10) % 10] = 1'b1;
  if (bubble != 0) w[(p + bubble + 10) % 10] = ~w[(p + bubble + 10) % 10];
  return {gray(copy), gray(counter), w};
endfunction
