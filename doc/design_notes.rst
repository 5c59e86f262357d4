.. ----------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------

==========================
Loctherm design notes
==========================

1 Failures and fixes
====================

Each failure met while the first transistor circuit and its logic were built is kept here with its cause
and the fix that was taken. They are grouped by block.

1.1 Pair
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - DEM average of ΔVbe read 0.40 mV high against the DC value.
     - The hold opened every per-unit sense switch, so each move injected the charge of eight switches on
       the 8x side and one on the 1x side.
     - Per-unit select switches stay as they are during a move, and one hold switch on each side opens
       instead, so both held nodes see the same injection.
   * - After that fix, -0.054 mV remained at -40 C.
     - Hold and select switches of unequal size and a small hold capacitor.
     - Hold switches of 0.3/0.3 um, hold capacitors of 0.38 pF, select switches of 0.6 um.
   * - The start-up pull-up of the bias raised the core current by 15%.
     - At 0.15/10 um it drew 0.7 uA, which the sense device did not overpower.
     - The pull-up length was raised to 20 um.

1.2 Detector and logic
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Counts ten steps off when the first or last sample of a window fell at position 8 or 9
       (73 errors in tests/cases/detector_tb.sv).
     - The rule of "copy plus one" for every position outside 3 to 7 is wrong for positions 8 and 9, where
       the copy already equals the counter.
     - Counter for positions 3 to 7, copy plus one for 0 to 2, copy for 8 and 9. tests/cases/detector_tb.sv
       covers every end position.
   * - Double edges in the detector under d_cosim.
     - An adc_bridge with in_low below in_high gives an unknown state on every slow edge, which the logic took
       as a level change.
     - in_low equals in_high (half the supply).
   * - ngspice stalled at the first time point of every whole-macro run.
     - The solver's divider step was an always_comb block that read part of a variable that it also wrote,
       which Icarus re-triggers without end once the block runs inside d_cosim.
     - The divider step is written as continuous assignments.
   * - ngspice stalled again with the logic of 43 outputs.
     - d_cosim on Icarus stalls on a port wider than 32 bits.
     - The wrapper has two output ports, of 29 and 14 bits.
   * - A second d_cosim instance for the count port crashed ngspice.
     - Icarus's library runs one simulation a process.
     - One instance, with the two output ports above.

1.3 Input switch and samplers
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - No operating point of the whole macro at ss_cold, and a stop at 131 ns at ff_hot with the pair's
       first unit in trouble.
     - Before the logic's first clock edge every mode select is low, so the input switch left both V-to-I
       inputs floating. At ff_hot they started near 1.09 V and the bottom node was still sliding when the
       first unit moved.
     - The low reference is also the idle mode, taken while no select is high, through one AOI gate in the
       switch's driver.
   * - The samplers and counter redrawn as true single-phase-clock flip-flops had no operating point at
       ss_cold.
     - With the clocks still at t = 0, one dynamic node in each flip-flop has no DC path, and the leakage at
       -40 C is too small for the solver.
     - rshunt of 1 TOhm in the simulator options, about 1 pA a node.

1.4 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A conversion with no done pulse read as a valid result.
     - A failed meas keeps its old value.
     - The readout starts each measure from a sentinel and stops the run when it stays.
   * - The ring phase measurement accepted a window whose end came before its start.
     - No check of the window's order.
     - The script refuses a reversed window and too few edges.
   * - The whole macro started with a stopped ring.
     - With en high the ring's operating point is its unstable equilibrium.
     - An initial condition on one stage starts the ring at t = 0.
   * - Macro benches could not read their control scripts.
     - Each run works in its own folder, where a relative path does not reach benches/.
     - Scripts are sourced through $ROOT.
   * - Runs of the ring with an unbounded time step stopped with "timestep too small" at ictl.
     - With steps of 0.5 ns the integration ran ahead of the ring's edges and collapsed.
     - The macro benches bound the step at 0.1 ns and the detector bench at 0.2 ns.
   * - The core check passed at 11 uA, which ran the ring at 142 MHz at tt, short of the top of its range.
     - The bench set a fixed current, and the frequency at a given current moves with the corner.
     - Two short runs scale the current until the ring runs at 205 MHz, and the core check runs there.
   * - The whole macro spent as long factoring its matrix as evaluating its devices.
     - The default sparse solver's ordering gave 30,000 fill-ins against 17,000 entries.
     - KLU, with 3,600 fill-ins and a tenth of the factor time.
   * - The linearity bench read 1.5 to 1.9 C where a fine run reads 0.9 C.
     - The default reltol moves the ring frequency by up to 1%, differently at each input.
     - The linearity bench sets reltol to 1e-4.
   * - The supply bench has no operating point at 1.08 V at tt: gmin stepping, source stepping and the
       transient operating point all fail, while the conversion bench at 1.2 V and at ss_cold converges.
     - Not found yet.
     - None yet. The row stands in signoff/pending.
   * - A whole-macro conversion needs about 4 CPU-hours, against 5 CPU-minutes in the plan's budget.
     - The ring, its ten phases, the samplers' input stages and the counter switch about every 0.1 ns, so
       every run takes 20 to 30 time points a nanosecond, each evaluating about 1,000 PSP transistors.
     - None yet. The conversion, supply, current and detector rows stand in signoff/pending until the
       simulation cost comes down by a factor of about 30.
