.. ----------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ----------------------------------------------------------------------

=============================
Loctherm design review
=============================

1 Findings
==========

The plan was checked by reading and hand calculation against the requirements, with concrete cases worked
through each block at its worst corner, and fixed before design work started. The table below keeps each
finding, its failing case, the fix taken into the design and the test or run that covers it, with the result
of the latest run. A result reads "not yet run" where the covering part is not built yet. Rows P1 to P3 come
from a second reading of the plan with cases worked through the DEM sequence, the bias start-up and the copy
rule.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run, result
   * - R1
     - ff_hot, ΔVbe count: DEM and chop moves pump charge between the pair's nodes, ΔVbe reads
       0.3 to 1.1 mV low (-1.6 to -5.5 C).
     - high
     - Eight unit moves per count, each break-before-make with the sense path held one half-cycle
       either side of the move; cascoded mirror chopped once at mid-count.
     - ``make pair-dem`` (benches/pair_dem.sp), DEM average against the DC ΔVbe within 0.05 mV:
       -0.015 to +0.022 mV at every corner, -40 and 125 C, with the leaner pair units, trapezoidal
       integration and the strong-inversion mirror (``signoff sim`` of pair_dem at each corner, 2026-12-21)
   * - R2
     - Every corner: two high-impedance forcing loops leave an undamped common-mode pole pair near 24 MHz.
     - high
     - About 2 pF of cmim on the bottom node, bottom loop near 1 MHz, top loop near 10 MHz.
     - Stability bench (row phase_margin), each loop broken with the other closed, plus a common-mode
       step: phase margin 57.2 to 61.9 degrees at every corner and temperature with the ring's input as
       the load (CI run, 2026-12-22); 59.1 to 62.7 degrees at four crossed corners before the OTA's fold
       was re-biased (``make crossed``, 2026-12-21), with the top loop lowered to 5 to 9 MHz and 3.4 pF on
       the bottom node since the OTA's tail was cascoded
   * - R3
     - tt, ΔVbe count: two free-running coarse counters with an arbitrary offset add or drop 10 to 160 steps.
     - high
     - One Gray counter on ph0 and a register of flip-flops that copies it at each rising ph5 edge.
     - Detector bench (row detector_count), one window from a restart of the ring: as for C4.
       tests/cases/detector_tb.sv, every end position and 200 random start states: 246 checks, 0 errors (``make test``)
   * - R4
     - ss_cold at the top of the range: a ripple counter settles in 1.4 ns against 1.0 ns allowed.
     - high
     - Synchronous Gray counter, all bits on ph0.
     - Detector bench at the high end of the ring's range at every corner: the window ends at 171 to
       187 MHz, as for C4. Core check at 204 to 205 MHz, every corner: no counter, copy or sampled-word
       error (``make core-check``, 2026-12-21)
   * - R5
     - start while en rises, or en dropped with start held: zero counts reach the divider, r = 0/0.
     - medium
     - start gated by en inside the logic, legal phase words only, count checks before the divider,
       error output with the last temp kept.
     - tests/cases/sequence_tb.sv with a stopped ring, en low for one cycle in each step and start held
       high while en rises: 12, 26 and 5 checks, 0 errors (``make test``). The signed-off logic bench is
       pending.
   * - R6
     - Typed curve constants 0.2 to 0.6 mV off the designed pair read 1 to 3 C off at 125 C.
     - high
     - scripts/curve.tcl derives the constants from DC runs of the designed pair and writes
       rtl/loctherm_curve.svh, marked as generated.
     - ``make check-curve``, constants against a fresh sweep within 0.02 mV: 0.011 mV, pass (``make check-curve``, 2026-12-20)
   * - R7
     - ff_hot, mismatch: the second-order DEM term is random, 2.5 C at 3 sigma with 10% units.
     - medium
     - Units of four separate npn13G2 instances (5% each); the model takes each sample's areas.
     - benches/pair_dem.sp prints ΔVbe of all nine static configurations: the nine configurations agree within 0.001 mV without mismatch (``make pair-dem``); with mismatch: not yet run. Model rows: not yet run
       (the model is pending).
   * - R8
     - CI overruns 30 minutes with 13 whole-macro conversions of 20 us.
     - medium
     - Whole-macro benches start from the operating point with en high and start at 0.2 us; the supply
       bench runs its two conversions side by side.
     - CPU time and the CI time are recorded in the README: 73 to 86 CPU-minutes a conversion and 15 to 18
       a detector window, and 80 to 88 minutes for the whole CI run (two CI runs, 2026-12-21). The finding stands in
       part: the supply bench leaves the CI (see C2)
   * - R9
     - Count quantization up to 0.45 C with 880 steps between the references.
     - low
     - Booked as a random term of 0.34 C; N2 - N1 of at least 880 at the slowest corner.
     - Conversion bench prints span_steps at every corner: 1044 at tt, 971 at ss_cold, 1171 at ff_hot
       (CI run, 2026-12-21)
   * - R10
     - ff_hot: a 12-bit code wraps at 127.94 C, so 128 C reads -127 C.
     - medium
     - temp[12:0] at 1/16 C, never clipped.
     - Logic bench cases at +130 and -45 C: not yet run (the logic bench is pending).
   * - P1
     - 125 C with 5% units: the V-to-I lag (159 ns) enters the ΔVbe count settled on the first unit and leaves
       it on the last, 0.20 mV or 1.0 C (1 sigma) that no budget term holds.
     - high
     - The units that close the count (4 to 8) run again in the second chop state at the end of the ΔVbe
       settling time, so the V-to-I enters the count in the state it leaves it (rtl/loctherm_dem.sv).
     - benches/pair_dem.sp drives the same sequence: -0.016 to +0.007 mV with the sequence of the logic (``make pair-dem``). The lag in the model: not yet run (the model is
       pending).
   * - P2
     - en rises on a supply settled for a long time: a start-up circuit that fires only on the supply ramp
       leaves the bias at zero current.
     - high
     - The start-up circuit senses the bias current itself, so it acts whenever en is high and the core is
       off.
     - Startup bench, second run with en rising on a settled supply, own row startup_en_time at every corner
       and temperature: 0.31 to 0.41 us, limit 10 us (``signoff sim`` of the startup bench, 2026-12-20)
   * - P3
     - A window whose first or last sample falls at p = 8 or 9 reads ten steps off, because the copy equals
       the counter from ph5 on.
     - high
     - Copy plus one for p from 0 to 2, counter for 3 to 7, copy unchanged for 8 and 9.
     - tests/cases/detector_tb.sv, windows ending at every p: 246 checks, 0 errors, where the rule of the
       plan gives 73 errors (``make test``, and the own row detector_decode with a planted fault). Detector
       bench: as for R3

2 Review of the first landing
=============================

The first transistor circuit was examined by block simulations at the named corners, by independent
testbenches against its logic, and by a study of the simulator's cost and accuracy on the whole macro. The plan
was changed (ring gated to its counts, a ring stage whose source current always flows, trapezoidal
integration with a bounded step) and the change was checked again in the same way. The table below keeps the
findings with the same columns. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run, result
   * - S1
     - Whole macro at tt: gear with a 0.1 ns bound reads the ratio of the ring's frequencies at the two
       references 0.13% low (about 0.5 C) at 1490 CPU-s per us; with no bound both methods are 0.1 to 9% off.
     - high
     - method=trap and chgtol=1e-13 in the simulator options, the step bounded at 0.1 ns in every bench and
       all run.
     - Convergence record, the conversion at tt with the bound halved (``make convergence``): -0.125 C
       (code 432 against 434), missed by one code; N1 and N2 moved by one step each and N3 not at all, and a
       step of N1 or N2 is worth about 0.16 C in one conversion, so the record cannot resolve 0.1 C (the
       CI run's conversion and conversion_fine on the same netlist, 2026-12-21). Stands in signoff/pending
   * - S2
     - Ring alone on an ideal current at five points: 1.41, 1.80 and 1.29 C off the line at tt, up to 2.41 C
       at ff_hot, because the starved source and sink idle in triode between edges.
     - high
     - Source and sink of 1.2 um channels at 0.44 times the control current, so the triode loss nearly
       cancels across the span; dump paths that hold the stage's rails were tried and fail (design notes,
       section 1.5).
     - Ring alone at five points (benches/ring_check.sp) and the ring_linearity row at every corner. On the
       schematic ring: ring alone 0.12, 0.20 and 1.41 C, row 0.08 and 0.12 C at tt and ss_cold but 1.14 C at
       ff_hot (2026-12-21). On the drawn ring, at 1.18 times the control current: ring alone 0.18, 2.34 and
       1.07 C, row 0.20, 1.66 and 0.26 C at tt, ss_cold and ff_hot, missed at ss_cold after four attempts
       and pending (CI run, 2026-12-22)
   * - S3
     - Supply bench at tt: the ring's starting condition held node b1 at the corner's 1.2 V while the
       bench's supply started at 1.08 V, so the whole macro had no operating point.
     - high
     - The whole-macro benches hold no initial condition. The ring stands stopped by ring_on at the operating
       point, and every logic level and bridge follows the supply that the bench applies.
     - Supply bench (``make supply``), each supply its own conversion from its own operating point: both
       conversions ran to the end at every process corner, +0.75, +0.19 and +0.88 C from 1.08 to 1.32 V at
       tt, ss and ff (``make supply``, 2026-12-21, on the netlist before the V-to-I and OTA repairs of S4);
       the row is missed at tt and ss on the present netlist and stays pending
   * - S4
     - ff_hot: the 8x node sits at 0.430 V, where the sink cascode of the V-to-I keeps 31 mV against 168 mV;
       the same 74.2 mV reads 0.52 C apart in the two modes.
     - medium
     - The sink cascode gate is set from a quarter of the sink current through a dense diode on a copy of
       the sink's source drop, which holds the sink drain about one saturation voltage above its source at
       every corner. ref_cm moved from 0.60 to 0.50 V. The mismatch part of the change needed the OTA's
       tail cascoded from its own gate bias and larger PMOS cascodes (design notes, section 1.8).
     - V-to-I bench (benches/vtoi.sp), rows vtoi_cascode_margin, vtoi_mode_change and
       vtoi_mode_change_mismatch, the V-to-I loaded with the ring's input: cascode margin 57.9 mV at
       0.40 V at ff_hot (-154 mV before the fix); mode change +0.007, +0.014 and -0.025 C at tt, ss_cold and
       ff_hot (+0.50 C at ff_hot before); five samples -0.065 to +0.068 C against 0.5 C (CI run,
       2026-12-22). On 20 samples a corner the change spreads by 0.055, 0.130 and 0.041 C (1 sigma, worst
       +0.234 C), so its random part is 0.39 C at 3 sigma at ss_cold against the budget's 0.2 C; all 60
       runs converge now that the bench walks its inputs by DC sweeps (``signoff sim`` of the vtoi bench
       with ``--samples 20``, 2026-12-22)
   * - S5
     - Unchopped mirror ratio 0.78% (1 sigma) at tt and 1.06% at ss_cold against 0.6% for pair and mirror,
       11 mV of saturation margin at ss_cold, the reference cascode in triode at ff_hot.
     - medium
     - Mirror units of 10/14 um (gm/Id 8 to 17) with the reference as a plain diode, and the output
       cascodes biased by a diode of their own on an NMOS unit of the bias. The specification describes a
       weak-inversion mirror; the units now work in moderate inversion, because in weak inversion the
       spread of one unit could not meet the pair and mirror's 0.6% without the chop.
     - Pair bench (benches/pair_mirror.sp), row mirror_ratio, 20 samples a corner: unchopped ratio 0.26,
       0.37 and 0.19% (1 sigma) at tt, ss_cold and ff_hot against 0.5%, chopped residual 0.0008 to
       0.0023%; mirror margin at least 52 mV over the samples; cascode margin 67 mV at ss_cold nominally
       but 45.6 mV in the worst of 20 samples, because the bias current spreads by 14% (``signoff sim``
       of pair_mirror, 2026-12-21). The ΔVbe of all nine static configurations is printed for review row
       R7
   * - S6
     - With every select low in reset, sense_a sits at 0.48 V set by leakage.
     - low
     - The DEM resets to unit 0 on force_a, and no state of the logic leaves every select low.
     - ``make pair-reset`` (benches/pair_reset.sp), the pair with unit 0 on force_a: sense_a at 0.643,
       0.736 and 0.504 V and sense_b at 0.588, 0.693 and 0.430 V at tt, ss_cold and ff_hot, diode voltages
       both (``make pair-reset``, 2026-12-21). tests/cases/sequence_tb.sv, exactly one select high from
       reset on: 913 checks, 0 errors (``make test``)
   * - S7
     - ss_cold: the top PMOS of the V-to-I needs 0.22 to 0.28 V, so the top node stops near 0.80 V against
       the 0.93 V of the input range.
     - low
     - At ss_cold the top source works in triode with its gate 0.2 V above the OTA's floor, so 0.93 V was
       forced there already. At the crossed corner ff, 125 C, 1.08 V with slow resistors it was not, and the
       top source was widened from 1.5/4 to 3/4 um.
     - V-to-I bench (benches/vtoi.sp), row vtoi_top_range: the top error moves by -0.018 mV from 0.55 to
       0.93 V at ss_cold, -0.090 mV at ff_hot and -0.28 mV at the crossed corner (-1.71 mV with the
       1.5/4 um source, and -8.2 mV at ss_cold with a source of a quarter of the size) (``signoff sim`` of
       the vtoi bench at the three corners and of benches/crossed.toml, 2026-12-21)
   * - S8
     - en low for a few cycles inside a count cuts it short, the ratio stays inside the solver's checks, and
       done pulses with a temperature tens of degrees off and error low.
     - high
     - en is synchronized, and a conversion during which en fell ends with error set and temp kept.
     - tests/cases/sequence_tb.sv, en low for one cycle in each step (cycles 21, 69, 117, 146 and 150):
       26 checks, 0 errors (``make test``)
   * - S9
     - Samples frozen from the middle of the ΔVbe count leave N3 - N1 above the solver's lower bound, and a
       temperature is given with error low.
     - medium
     - A sample whose advance lies below 24 or above 144 steps marks its window bad.
     - tests/cases/sequence_tb.sv, a stalled ring in each window and one running too fast: 18 checks,
       0 errors (``make test``)
   * - S10
     - One sampler a fifth of a step late and another a fifth early, inside the skew budget, move a count
       by two steps at the 9 to 0 wrap.
     - low
     - Ties resolve to the earlier position everywhere, 9 at the wrap.
     - tests/cases/bubble_tb.sv, every single-bubble word: 100 checks, 0 errors (``make test``)
   * - C1
     - supply_current and model_agreement read benches of their own, 13 conversions a CI run.
     - high
     - Both rows read the conversion bench, so one run per corner serves four rows.
     - The CI log: three conversion runs (tt, ss_cold, ff_hot) serve conversion_typical, conversion and
       supply_current (CI run, 2026-12-21)
   * - C2
     - Runs start in row order with one core each; at 79 CPU-minutes a conversion the sign-off ends near
       190 minutes.
     - high
     - At most 45 CPU-minutes a conversion, the longest rows first, the supply command's second process
       counted as a core.
     - README, section 4: the conversions cost 73 to 86 CPU-minutes, so the 45-minute line is missed and
       the supply bench leaves the CI; the whole CI run took 80 to 88 minutes on 8 cores (CI run, 2026-12-21)
   * - C3
     - ngspice sets the step bound once a run, so the bound holds while the ring stands still.
     - medium
     - The bound holds all run; a time point's cost is cut by a leaner netlist and a ring that needs fewer
       Newton iterations.
     - Conversion CPU time at tt: 78 CPU-minutes for 9.9 us with the ring running 105 of 153 cycles
       (CI run, 2026-12-21), against about 79 estimated for the first cut gated; the 43% cut per point is
       not reached
   * - C4
     - Inner samples cancel in a count, so a bench that compares only the final count tests two decodes a
       run, and a truth taken at the bench's clock shifts the count by 1.5 steps a ns of clock delay.
     - medium
     - The detector bench compares the running count with the ring's steps at all 33 samples of a window,
       with the truth instants taken at the samplers' clock node, counted from a quarter cycle after the
       window's flag so that a slower clock tree cannot move them by a cycle.
     - Detector bench (row detector_count), 33 comparisons a window with the ring swept from about 48 to
       202 MHz: -1 to +1 steps in all 15 runs (five mismatch samples at each corner), 15 to 18 CPU-minutes
       a run (CI run, 2026-12-21)
   * - C5
     - start held high while en rises relaunches while the bias is still starting; the first window reads
       10% low and the result about 10 C high inside every check.
     - medium
     - After en rises a conversion starts only on a fresh rising edge of start.
     - tests/cases/sequence_tb.sv, start held high while en rises, and back-to-back conversions: 5 and 10
       checks, 0 errors (``make test``)

3 Review of the drawn core and of the corners
=============================================

The landing with every transistor row run at three corners, the crossed corners and the first drawn core was
examined by extracting the drawn blocks and measuring each net, by short block runs at the named corners, and
by a study of the simulator's cost on slices of the whole macro (rows T1 to T6). The plan was then changed
(a wire estimate on every net of the core, cells drawn by hand, the ring's curve carried by the model at both
supply ends) and the change was read again against the requirements (rows T7 to T10). The table below keeps
the findings with the same columns. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run, result
   * - T1
     - The ring's schematic carried no wiring, and the drawn ring ran 4.6 times slow (21.1 against 96.8 MHz
       at tt on 8.14 uA), with 18.7 to 23.3 fF of wiring a node; N2 - N1 would fall near 230, below the
       solver's floor.
     - high
     - A wire estimate on every ring node from the drawn cell's extraction (benches/ring_sizing.sp); the
       ring drawn by hand as a row of stage cells; the stage current raised to 1.18 times the control
       current (0.44 before), because the drawn cell carries 9.1 to 10.8 fF a node rather than the 3 fF
       planned.
     - ring_mid_frequency on the extracted ring: 95.5, 100.3 and 112.9 MHz at ss_cold, tt and ff_hot; the
       conversion rows on the extracted core: +0.06, +0.50 and -0.06 C at tt, ss_cold and ff_hot, N2 - N1 = 1084, 970 and 1189 (CI run, 2026-12-22). The ring's wiring
       (9.1 to 10.8 fF a node) and its supply current stand in signoff/pending
   * - T2
     - The layout script was a general placer and channel router: it parsed any netlist and assigned tracks
       by the left-edge rule, and drew an unrelated 22-MOS netlist that passed DRC and LVS.
     - high
     - scripts/core_layout.tcl draws this core alone. Each leaf cell has every device at written
       coordinates and every wire as written, and each block is a row or array of those cells by abutment.
       The script reads no netlist.
     - Reading the script; DRC and LVS of ring, coarse_counter and latch_bank in signoff/core.toml:
       no violation, and 135, 142 and 206 devices match (CI run, 2026-12-22)
   * - T3
     - The extracted counter and latch bank missed the detector row at ss_cold (-11 and +6 steps, -42 with
       both), with 55 to 104 fF on their clocks and outputs against 5 fF estimates; wider latch clock
       drivers still read -7 steps, and each sampler's node x coupled 2.1 fF of 11.2 fF to its own phase.
     - high
     - Counter: a buffer after each phase's fixed first gate drives ckb, and wider flip-flop stages drive
       the drawn outputs. Latch bank: three rows of six, each branch driver at its row's centre (13.10 to
       13.24 fF a branch, 9.67 fF at the root), node x kept on metal1 inside its sampler (0.04 fF to its
       own phase against 2.08 fF).
     - Row detector_count on the extracted ring, counter and latch bank: -1 to +1 steps at all 33 samples
       in all 15 runs, five mismatch samples at each corner (CI run, 2026-12-22). The counter's settling
       at ss_cold (0.555 ns against one step) and the sampler's polarity skew (228 ps against 125 ps at
       ss_cold) stand in signoff/pending
   * - T4
     - The V-to-I and ring bend grows with supply where no row looked: +0.56 C at tt and +0.84 C at ff on
       1.32 V at the 27 C input, within 0.03 C on 1.08 V; +1.15 C at ff_hot at 55 mV.
     - medium
     - The bend recorded at both supply ends for each process by an own row (T10); the model carries the
       ring's curve at three supplies and three temperatures.
     - Row ring_supply_bend (benches/ring_supply.sp) at every corner: -1.23 C at tt, -2.94 C at ss, -0.15 C at ff, missed at tt and ss and pending: the drawn ring
       bends +1.30 and +2.67 C on 1.08 V (CI run, 2026-12-22). The model rows are
       not yet run
   * - T5
     - The conversion rows cannot show the mid-span error: ss_cold puts ΔVbe at about 7% of the span and
       ff_hot at about 107%, where the calibration pins the ring's error.
     - medium
     - The model rows carry the claim; one recorded transistor conversion at ff, 27 C, 1.32 V beside the
       model's code.
     - Not yet run (the model is not built yet)
   * - T6
     - supply_change had about 0.1 C of margin at ff on an old netlist (estimated +0.9 C against 1.0 C).
     - medium
     - The supply record is rerun on the final netlist; a held ring supply is the lever if it misses.
     - Missed at tt and ss on the present netlist; pending
   * - T7
     - A model run with the ring at several supplies and temperatures, each point restarted, costs 2.5 to
       5 CPU-minutes, which with 60 runs takes the CI to 114 to 153 minutes.
     - high
     - The ring's current stepped within one running transient a temperature, about 90 CPU-seconds a run;
       the model-moving fault aimed at an own nominal row.
     - Not yet run (the model is not built yet)
   * - T8
     - model_agreement fails at tt if the ring's curve is taken at the supply ends only: they interpolate
       the 27 C bend at 1.2 V to +0.27 C against +0.005 C.
     - high
     - Ring points at the conversion's own supply and temperature too, windows replayed from ring_on, the
       same step bound on both sides (architecture, section 6).
     - Not yet run (the model is not built yet)
   * - T9
     - The span between the references fell below 880 inside the specified range: about 863 at ss, -40 C on
       1.32 V against 971 on 1.08 V, and the conversion rows checked ss_cold on 1.08 V only.
     - medium
     - The ring sized for 880 at ss, -40 C on both supplies with margin for the wire estimate.
     - Row ring_span on the extracted ring at ss, -40 C, 1.08 and 1.32 V: 898 steps on 1.32 V and 970 on 1.08 V (CI run, 2026-12-22)
   * - T10
     - supply_change is mostly the ring's supply bend, which no CI row saw while the supply bench runs
       outside the CI (+0.58 C at tt and +0.87 C at ff on the ring of that landing).
     - medium
     - An own row of the bend on 1.32 V less that on 1.08 V at the 27 C input, within 0.8 C at each
       process; make supply on the final netlist.
     - Row ring_supply_bend: -1.23 C at tt, -2.94 C at ss, -0.15 C at ff, missed at tt and ss and pending: the drawn ring
       bends +1.30 and +2.67 C on 1.08 V (CI run, 2026-12-22)
