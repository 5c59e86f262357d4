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
     - An initial condition on one stage started the ring at t = 0. Since the logic gates the ring, ring_on
       is low at the operating point and holds every stage stopped, so the benches carry no initial
       condition.
   * - Macro benches could not read their control scripts.
     - Each run works in its own folder, where a relative path does not reach benches/.
     - Scripts are sourced through $ROOT.
   * - Runs of the ring with an unbounded time step stopped with "timestep too small" at ictl.
     - With steps of 0.5 ns the integration ran ahead of the ring's edges and collapsed.
     - Every bench bounds the step at 0.1 ns with trapezoidal integration. The detector bench's earlier
       0.2 ns with gear read the ring wrong.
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
     - The ring's starting condition held node b1 at the corner's 1.2 V while the bench's supply started at
       1.08 V.
     - The macro benches hold no initial condition, and the supply bench runs each supply as its own
       conversion, with every logic level and bridge at that supply.
   * - A whole-macro conversion needs about 4 CPU-hours, against 5 CPU-minutes in the plan's budget.
     - The ring, its ten phases, the samplers' input stages and the counter switch about every 0.1 ns, so
       every run takes 20 to 30 time points a nanosecond, each evaluating about 1,000 PSP transistors.
     - Trapezoidal integration in place of gear (2.6 times cheaper at the same 0.1 ns bound), the ring
       stopped outside its windows, a 153-cycle conversion and a leaner pair: about 76 CPU-minutes a
       conversion at tt. That is still above the 45 that would let the supply bench run in the CI, so the
       supply bench is a recorded make target.
   * - The convergence record missed its 0.1 C: the conversion at tt read -0.125 C apart with the step bound
       halved.
     - N1 and N2 each moved by one step and N3 not at all. A single conversion quantizes each count to a
       step, about 0.16 C of N1 or N2, so the record cannot resolve 0.1 C with one conversion a bound.
     - None yet. The record stands in signoff/pending; a finer one compares the ring's frequencies at the
       two bounds, or several conversions with their sample instants moved.
   * - With trapezoidal integration the start-up bench read 19 us for the bias enabled on a settled
       supply, at every corner, against 0.32 to 0.41 us with gear.
     - Trapezoidal integration leaves an undamped numerical error on the enabled bias, at a 10 ns and at a
       0.1 ns bound alike; gear at 0.1 ns settles at 0.38 us, so the bias itself settles.
     - The start-up bench, which has no ring, sets method=gear for itself.
   * - The detector bench had no operating point with the ring fed through a 10 kOhm resistor.
     - Gmin stepping drove the resistor's free end away from the input diode's voltage.
     - The current source drives the ring's input directly, with the input's wire load.
   * - The detector bench had no operating point with mismatch at the samples of tt, though it had one
       without.
     - Not isolated. From the full supply, gmin stepping, source stepping and the transient operating point
       all fail once the devices carry mismatch.
     - The bench ramps its supply, en and ring current from zero in 50 ns, so the operating point is the
       trivial one at 0 V.
   * - The copy register drawn as four pass-gate latches left the whole macro without an operating point,
       though the core check of ring, counter and samplers ran.
     - Not isolated. Each latch's two pass devices were clocked by different phases; with the former
       flip-flops in their place the same deck finds its operating point at once.
     - The copy register is again four flip-flops on ph5, the counter's own flip-flop subcircuit.
   * - ring_on fell on the clock edge of a window's last sample.
     - The stop then raced the latch bank's clock tree on that sample.
     - ring_on falls one edge later, at the cost of one cycle of running ring a window.
   * - The README, datasheet and pending list gave supply_change passing figures from ``make supply``
       on a netlist before the core was drawn, pending only for CPU time, while the drawn ring alone
       moved -1.23 C at tt and -2.94 C at ss (ring_supply_bend, CI run, 2026-12-22).
     - The supply bench runs outside the CI and was not rerun after the ring was drawn and its stage
       current raised to 1.18 times the control current for its wiring. The drawn ring bends on 1.08 V,
       and the two-point calibration does not remove a bend.
     - The documents give the row as missed at tt and ss from ring_supply_bend, which runs in the CI. The
       supply bench is rerun once the ring's bend on 1.08 V is repaired.

1.5 Ring
--------

The ring_linearity row asks for the V-to-I and ring within 0.5 C of the line through the two references. The
first cut read 0.88 C at tt and 1.92 C at ff_hot, and its ring alone on an ideal current 1.40, 1.78 and
1.28 C at the three inner points at tt, because the starving source idles in triode between edges and
delivers 0.236 times the control current at the low reference but 0.217 times at the high one. The attempts
are kept below, each from ``signoff sim signoff/loctherm.toml ring_check`` and ``linearity`` at the named
corners without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause of the miss
   * - 1, first cut: current-starved stage with 0.5 um source and sink.
     - Row 0.88 C at tt to 1.92 C at ff_hot; ring alone 1.69, 1.55 and 2.30 C at tt, ss_cold and ff_hot
       once the latch was cut from the rails while stopped.
     - The delivered current falls by 8% across the span.
   * - 2, dump paths that hold the stage's rails vp and vn below the supplies: clamps with fixed gates,
       clamps held by a replica loop, clamps biased from the source's own gate.
     - Ring alone 1.68 to 2.35 C, 5.2 to 10 C and 1.45 C at tt (2.14 C at ff_hot) in turn; with 0.35 V
       margins the ring does not oscillate.
     - A dump that holds the rails below the supply makes the swing, or the share of the edge current
       taken by the clamp, move with the control current. The stage must keep its full swing.
   * - 3, longer source and sink channels (1.2 um), widened to 0.44 times the control current to keep the
       span at ss_cold.
     - Row 0.08 C at tt and 0.12 C at ss_cold, 1.19 C at ff_hot; ring alone 0.12, 0.20 and 1.41 C.
     - At 1.2 um ff_hot lies about 1.2 C above tt at every length tried (125 C +0.07 C, ff process
       +0.46 C, 1.32 V +0.45 C). The length sweep at tt crosses zero near 1.25 um (0.5 um 1.28 C, 1.0 um
       0.75 C, 1.4 um -0.39 C, 2.0 um -1.75 C), so the bend is a balance of two terms that the fast
       corner moves apart. A convex copy leg in the V-to-I would act the same at every corner and cannot
       take out a bend that only ff_hot has.

Two failures met on the way are kept with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The stopped ring drew about 34 uA.
     - In the one stage whose inputs contradict its held outputs, the latch joined both stop devices
       through the stage's rails.
     - The latch is cut from the rails while the ring is stopped (two MOS a stage); the stopped ring draws
       18 uA with en high, the input diode and its copies, and 1.9 nA with en low.
   * - The span between the references fell to 43.8 MHz at ss_cold with the long channels.
     - The longer source and sink slowed the ring.
     - Source and sink widened to 0.44 times the control current at the same current density; the span is
       48.7 MHz at ss_cold (N2 - N1 of about 974).

1.6 V-to-I
----------

The failures below were met while the V-to-I was closed at every corner (benches/vtoi.sp, ``signoff sim``
at tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The sink cascode sat 154 mV into triode with the negative input at 0.40 V at ff_hot, and the same
       74.2 mV read 0.50 C apart in the two modes.
     - Its gate was set by the bias current through a triode device, and the bias current rises 2.8 times
       from ss_cold to ff_hot, so the sink drain rose to 0.38 V. A resistor or a low-density diode on the
       bias current was as steep (2.3 to 2.7 times).
     - The gate is set by a quarter of the sink current through a dense diode on a copy of the sink's
       source drop, so the sink drain sits about one saturation voltage above its source (0.117, 0.147 and
       0.18 V at ss_cold, tt and ff_hot). The margin is 64 mV at 0.40 V at ff_hot.
   * - With the cascode saturated the mode change was still 0.44 C at ff_hot.
     - The OTAs' offset moves by about 0.6 mV/V of input common mode at ff, and the 8x node sits 0.17 V
       below ref_cm.
     - ref_cm moved from 0.60 to 0.50 V: +0.15 C at ff_hot and at most 0.04 C elsewhere.
   * - The first runs of the V-to-I bench printed nothing.
     - Vectors made with ``let`` belong to each operating point's own plot and are gone after the next one,
       and a failed operating point leaves the last plot in place.
     - Results are held in the constant plot and each operating point is checked against its own inputs.

1.7 Pair mirror
---------------

The mirror units moved from weak inversion (16/2 um) to 10/14 um, at a gm/Id of about 12 at tt, 17 at
ss_cold and 8 at ff_hot, so the unchopped ratio spreads by 0.26 to 0.37% (1 sigma) against 0.78 to 1.04%
before (benches/pair_mirror.sp, 20 samples a corner). Three failures were met on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The reference cascode could not keep 50 mV of margin at ff_hot with strong-inversion units.
     - With the mirror gate on the cascode drain, the cascode keeps only the unit's source-gate voltage
       less its drain voltage, about 0.24 V at ff_hot, under its 0.14 V saturation voltage and two margins.
     - The reference is a plain diode without a cascode. Only the ratio of the outputs reaches the pair.
   * - With a 1/8 um NMOS as the cascode-bias sink the output cascode kept 12 mV at ss_cold.
     - Its 0.4 uA followed temperature too weakly, so the diode held the mirror drain too high when cold.
     - A 1/4 um sink and a 1/5.5 um PMOS diode: 64 and 67 mV of margin at ss_cold.
   * - A 2/8 um sink, chosen to cut the bias branch's own spread, left 51 mV at ff_hot.
     - Its current followed temperature less well than the 1 um wide unit of the bias.
     - Back to the 1/4 um sink, which has the width of the bias unit.

1.8 OTA
-------

The row vtoi_mode_change_mismatch holds the V-to-I's offset change between its two modes, with mismatch, within
0.5 C (the error budget's 0.3 C systematic and 0.2 C random lines). The attempts below were each run with the
vtoi bench at tt, ss_cold and ff_hot with five fixed-seed samples, and with the stability bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause of the miss
   * - 1, first OTA (input pair 4/0.5 um, fold PMOS 2/0.5 um, a plain 16/8 um tail) with ref_cm at 0.50 V.
     - 1 sigma 0.32, 0.96 and 0.17 C; worst -0.50, +1.43 and +0.45 C, missed at tt and ss_cold.
     - The tail current rises with the input common mode from 0.43 to 0.93 V (+17% at tt, +24% at
       ss_cold), because the kit's NMOS output resistance barely grows with length (a 64/32 um device still
       moves 9%). The pair's gm follows, and every offset of the fold and cascodes divided by it moves too.
   * - 2, self-cascoded tail, input pair 8/0.5 um, fold PMOS 4/1 um (8/2 um with 2/1 um cascodes was tried
       first and met the row, but left 35.6 deg of phase margin).
     - Worst -0.218, -0.529 and +0.375 C, missed at ss_cold (0.31 C sigma on 20 samples); phase margin
       55.1 deg.
     - The self-cascode still let the tail current move 3 to 7%, and the larger fold mirror put its pole
       near the top crossover.
   * - 3, tail cascode with its own gate bias, PMOS cascodes 2/1 um, sinks at 1 uA, the top crossover
       lowered to 5 to 9 MHz (xctop 120 fF, xcbot 3.4 pF), and the V-to-I's sink saturated at -40 C.
     - Met: 20 samples a corner, 1 sigma 0.049, 0.099 and 0.042 C, worst -0.259 C, once the top source
       was widened (below); phase margin 59.0 deg and more.
     - The tail current moves 0.6 to 0.8% over the range. With the tail flat, the PMOS cascodes dominated
       through the fold devices' low output resistance (0.20 mV/V at ss_cold), and 2/1 um cascodes brought
       one OTA to about 0.06 mV/V at every corner.

Other failures were met on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A self-cascode of 32/1 um cut the tail current by 16 to 25%.
     - The lower device sat at only two thermal voltages of drain-source voltage.
     - 64/1 um in the self-cascode; the tail cascode with its own gate replaced it in the third attempt.
   * - One sample at ss_cold left its operating point ("timestep too small") in the second attempt.
     - Singular-matrix warnings at the self-cascode, whose gate shared nl with the tail.
     - Gone with the self-cascode; 60 samples of the third attempt all converged.
   * - The worst ss_cold sample was half OTA and half V-to-I sink.
     - The sink sat 18 mV below saturation at -40 C, so its drain moved 4 mV between modes and the copy
       ratio by 0.083%.
     - Sink cascode 32/2 um and its bias diode 1.9/8 um: the sink saturated at -40 C and 52 mV of cascode
       margin at ff_hot.
   * - At ff, 125 C and 1.08 V with slow resistors (a crossed corner) the top error moved by 1.71 mV from
       0.55 to 0.93 V.
     - The 1.5/4 um top source, in triode with 0.15 V across it, drove the OTA's output into its floor.
     - Top source 3/4 um: -0.28 mV there, and the phase margin still 59 deg or more.
   * - The folding PMOS xm4 and xm5 sat 16 to 35 mV below their saturation voltage at every corner, and the
       bottom OTA's tail cascode 7.9 mV below at ff_hot.
     - In the diode branch xm4's gate voltage must hold both xm4 and its cascode xm6 saturated, which at
       ff_hot left -12 mV for the two with 4/1 and 2/1 um; vcp only moves the share between them.
     - xm6 and xm7 16/1 um (weak inversion), xm4 and xm5 0.6/1.2 um, xmb8 0.5/2.1 um and xmb11 3/3 um:
       xm4 and xm5 16.5 to 28.1 mV, xm1c 41 mV at ff_hot. vcp cannot go lower, because the top OTA's
       output cascode keeps only 25 mV at ff_hot. xm4 at 1.2/2.4 um took the phase margin to 51.3 deg.
       The smaller xm4 and xm5 widen the mode change's spread at ss_cold from 0.099 to 0.130 C (1 sigma,
       20 samples), and the phase margin falls from 59.0 to 57.2 deg.
   * - With the bias loaded by the pair, the V-to-I and the extracted ring, the planted start-up fault's
       run at ss_cold and -40 C stopped with 'timestep too small' instead of reading a failed start; with a
       diode in place of the ring the clean run at tt and -40 C stopped the same way.
     - The operating point of the powered-down run (en low on a settled supply, every select low) held
       floating pair nodes and a V-to-I with its bias off.
     - The pair in its reset state with unit 0 selected, and both runs starting from 0 V with the second
       run's supply settled by 0.5 us, before en rises at 1 us: 0.97 to 1.10 us clean, 1000 us with the
       fault at ss_cold and -40 C.
   * - With the ring's input as the V-to-I's load the cascode margin read 49.95 mV at ff_hot.
     - The sink cascode's bias diode set the sink drain 8 mV high.
     - Bias diode xmb2 2.1/8 um: 57.9 mV.

1.9 Drawn core
--------------

The ring, coarse counter and latch bank are drawn by scripts/core_layout.tcl (``make core``) from the kit's
device generators, each as a row of columns with a metal2 channel, and the ring as a row of cells joined on
metal5. DRC is clean and LVS matches for all three (signoff/core.toml). The drawn ring runs far slower than
its schematic, and the macro's benches therefore still simulate the schematics of all three blocks.

At 97 MHz a stage transition lasts about 1 ns, in which 3.6 uA moves about 6 fF through half the swing, so
each ring node of the schematic carries about 6 fF and, unlike the phase outputs, had no wire estimate. The
ring layouts tried are kept below, with the wiring that Magic extracted on the ten ring nodes and the ring's
frequency from ``signoff sim signoff/core.toml ring_mid`` (94.4, 96.8 and 110.3 MHz at ss_cold, tt and ff_hot
with ``--schematic``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Cause of the miss
   * - 1, one row of devices, PMOS and NMOS never in one column, one channel of 26 tracks for the ring.
     - Up to 40 fF a node, 17.8 MHz at ff_hot.
     - Each ring node spanned two stages and their buffers, beside other long tracks.
   * - 2, PMOS and NMOS rows overlapped, the channel split into a PMOS and an NMOS half joined by metal3
       straps; then the ring nodes on the tracks nearest the rows with an empty track on each side.
     - 32 to 54 fF, 12.9 MHz at tt; then 15 to 36 fF.
     - Each node ran twice, once in each half, and its strap crossed the whole channel.
   * - 3, the ring as a row of cells, a stage with its two phase buffers in each, in the order 1 5 2 4 3;
       nets between cells on metal5, the ring nodes on the lowest metal5 tracks. In the final form the
       n-th PMOS and NMOS of a cell share a column and each net has one track.
     - 18.7 to 23.3 fF, 18.8, 21.1 and 25.8 MHz at ss_cold, tt and ff_hot; wider metal1 spacing at the
       devices (16 to 22 fF) and a 2 um metal5 pitch changed little.
     - The largest term is the coupling between a stage's two outputs (6.6 fF on a4 and b4), which switch
       in opposite directions and so count twice, then a spread of 1 to 2 fF to each neighbouring net.

The stage current must rise with the wiring. At 8 fF of wiring a node, which a hand-tuned stage could reach,
the ring needs about 2.3 times its present current (about 24 uA more at tt) to keep its range, and at the
present 20 fF about 4.4 times. Until one of these is done, core:spec:ring_mid_frequency stays pending.

With the stage current 4.4 times larger (sources of 7.74/1.2 and 3.87/1.2 um), the drawn ring runs at 80.7 MHz
at tt, still short of the 96.8 MHz of the present schematic, because the larger sources load vp and vn too.

The extracted counter and latch bank load their own nets with far more than the 5 fF estimates of their
schematics: 55 to 68 fF on the counter outputs and the inverted clocks ckb0 and ckb5, and 92 to 104 fF on the
three clock branches of the latch bank. The detector bench at ss_cold without mismatch (``signoff sim
signoff/loctherm.toml detector --corner ss_cold --samples 0`` on a copy that gives the block its layout), where
the schematics read -1 step, missed with either block extracted: -11 steps with the extracted counter and +6 with the
extracted latch bank, both first near the end of the window, where the ring runs at about 178 MHz, and -42
steps with both. Two sizings were tried on copies with the same bench. With the counter's clock inverters
three times wider (1.5/3 um), its output stages doubled (1.2/2.4 um) and the ring's dummy loads widened to
match, the extracted counter read -1 step. With the latch bank's root inverter doubled and its branch
inverters three times wider, the extracted latch bank still read -7 steps (-7 with both), so its miss does
not come from the edges of its clocks. Neither sizing is in cells/ yet, since the whole-macro rows have not
run on it.

The core was then drawn a second time by hand (scripts/core_layout.tcl), each leaf cell with its devices at
written coordinates and each block a row or array of those cells. The table below keeps what each block met.
Wiring is from ``signoff extract signoff/core.toml CELL``, the figures from the commands named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block, attempt
     - Result
     - Cause of the miss, or fix
   * - Ring 1: a stage cell holding its two phase buffers (14.5 um pitch), links in bands above and below
       the rows, stage current 1.275 times the control current.
     - 9.6 to 11.6 fF a node; ring_mid 99.3 to 116.1 MHz (met); the ring alone bends 2.72 C at ss_cold
       (ring_check) and draws 82.9 uA at tt.
     - Links up to 29 um at the stage pitch, 5 to 9 um metal3 drops and four metal1 bars a node. The
       current rose 2.9 times instead of about 1.5, and the switches and latch were not scaled with it.
   * - Ring 2: links on metal5 with tracks 2.4 um apart, stage 1's input drops moved away from its outputs,
       stage current 1.18 times the control current.
     - 9.1 to 10.8 fF a node; ring_mid 95.5, 100.3 and 112.9 MHz; ring alone 0.18, 2.34 and 1.07 C at tt,
       ss_cold and ff_hot, 79.6 uA at tt; span at ss_cold on 1.32 V 977 steps.
     - The wiring is spread over the stage's own bars and gate lines, the drops and the bands, so no single
       change inside this cell reaches 3 fF. A stage with its buffers in a row of their own (about 9.5 um
       pitch) is the next step; about 3 fF a node would let the current fall to about 0.66 times.
   * - Latch bank: sampler cell with node x on 3 um of metal1 inside the cell, three rows of six with the
       branch driver at each row's centre and the root in the middle row, every input on a full-width
       metal3 track between vdd shields.
     - Branches 13.20, 13.24 and 13.10 fF, root 9.67 fF; inputs 17.5 to 17.7 fF, 0.09 fF between phases;
       node x 0.92 fF, 0.04 fF of it to its own phase (11.1 fF and 2.08 fF before); detector -1 step at
       every corner without mismatch.
     - The first drawn bank's node x ran on a shared metal2 channel beside its own phase, its clock and y.
       Rising data is still sampled 228 ps later than falling data at ss_cold (235 ps on the schematic),
       because the first stage's NMOS is not clocked; that needs another sampler.
   * - Coarse counter: one flip-flop cell used eight times, a logic cell for the complements and the
       next-state multiplexers, a clock buffer after the phase's fixed first gate, in two rows.
     - g0 to g3 19.2 to 24.8 fF, ckb0 and ckb5 18.3 and 18.1 fF; settles 0.555 ns after ph0 at ss_cold and
       200 MHz; detector -1 step at every corner without mismatch.
     - Most of the g wiring is coupling between neighbouring g tracks (3.8 to 5.0 fF each); shielding them
       or a flip-flop with one stage less after the clock would bring the settling within one step.

Failures met while drawing are kept with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 572 V1.c and 286 V1.c1 violations in the first ring.
     - Wires 0.2 um wide at each via1, which Magic's via1 of 0.2 um fills to its edge, leaving 0.005 um of
       metal1 around the 0.19 um cut.
     - Metal1 0.22 um wide over 0.3 um at every via1.
   * - M2.d violations on short tracks.
     - A net reached by two terminals close together gave a track under 0.72 um long.
     - Every track at least 0.8 um long.
   * - LVS refused the drawn cells' schematics.
     - They held the wire estimates as ideal capacitors.
     - The estimates between blocks (phases, counter outputs) moved to the level above; the latch bank's
       three clock branch estimates were dropped, since its extraction gives the real load.
   * - The ring's cells, drawn a second time to share one frame, shorted vdd to ictl.
     - Magic's erase removes paint only, so the first pass's devices stayed under the second.
     - Everything under the cell is selected and deleted before it is drawn.
   * - NW.b, Act.b and M1.b where two ring cells met.
     - The cells had different channel heights, so their strips and wells met out of line.
     - Every cell of the ring is drawn to the tallest cell's track count and row reach.
   * - The control cell's tracks could not be ordered (a cycle between stop and en).
     - A wire 0.42 um from another, exactly the pitch, counted as conflicting through rounding.
     - A tolerance of 0.01 um in the test.
   * - With the extracted latch bank the detector bench read -27 steps from the first sample on.
     - The bench counted its truth edges from the first ck0 edge after the logic's flag, and the drawn
       clock tree lags the clock by more than the flag does, so the edges slipped by one cycle.
     - The edges are counted from a quarter cycle after the flag; the schematic's edges are unchanged.
   * - The counter's tracks could not be ordered (cycles through ckb0 and ckb5).
     - Pairing the n-th PMOS with the n-th NMOS put wires of two nets over each other both ways.
     - A PMOS and an NMOS share a column only when the order they impose stays free of cycles.
