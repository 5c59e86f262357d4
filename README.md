<!-- ----------------------------------------------------------------------
     README.md    Loctherm temperature sensor macro
     ---------------------------------------------------------------------- -->

# Loctherm

Loctherm is a temperature sensor macro for IHP SG13G2, for automotive and industrial chips. It takes the die
temperature and returns a 13-bit two's complement code at 1/16 C per step, recalibrated on every conversion
against two references, with an untrimmed error target of ±4.5 C from -40 to 125 C on a 1.08 to 1.32 V supply.
A conversion takes 153 cycles of a 16 MHz reference clock (9.56 us).

A 1:8 npn13G2 pair with dynamic element matching gives ΔVbe. A V-to-I converter turns ΔVbe, and in turn two
references, into the current of a five-stage current-starved ring near 100 MHz. A multiphase detector counts
the ring's phase steps over 32 reference cycles, and the logic solves gain and offset from the two reference
counts before it maps the pair's count to temperature. The ring runs only while it is counted: ring_on from
the logic starts it two cycles before each window's first sample and stops it one cycle after the last.

```
          ref_lo ref_hi ref_cm
              |    |     |
 bias --> pair (DEM) --> input switch --> V-to-I (2 x OTA, rppd) --> ring (5 stages, 10 phases)
  ^         ^   sense_a/b     ^                                       |           |
  |         |                 | mode                                  ph[9:0]   ph0, ph5
  en        sel, hold, chop   |                                       v           v
            |                 |                          latch bank <-- coarse counter (Gray + ph5 copy)
            +------------- logic (sequencer, detector accumulator, solver) <-- clk_ref 16 MHz
                                 |
                                 temp[12:0], done, error, count[13:0]
```

## 1 Results

The table below gives each row of the specification that has a transistor bench, with the latest figure, the
netlist it was simulated on and the run that made it. The ring, coarse counter and latch bank are drawn by
hand (`make core`, section 5), and every row simulates them extracted, with their wiring, beside the
schematics of the other blocks. "CI run" is .ci/run on a clean clone of this configuration with an empty HOME
on 2026-12-22; the other runs were made by the named command on the same day.

| Row | Limit | Figure | Netlist | Run |
|---|---|---|---|---|
| conversion_typical | ±4.5 C at tt | +0.06 C (code 433 at 27 C), N2 - N1 = 1084 | core extracted | CI run |
| conversion | ±4.5 C at each corner | +0.06 C at tt, +0.50 C at ss_cold (-40 C, 1.08 V), -0.06 C at ff_hot (125 C, 1.32 V); N2 - N1 = 1084, 970 and 1189 | core extracted | CI run |
| supply_current | 200 uA at tt | 132.3 uA from start to done (92.9 uA at ss_cold, 254.2 uA at ff_hot), against 73.6 uA before the ring's stage current rose 2.7 times for its wiring | core extracted | CI run |
| supply_change | ±1.0 C at 27 C | Missed at tt and ss on the present netlist, where the drawn ring alone moves -1.23 C at tt, -2.94 C at ss and -0.15 C at ff (ring_supply_bend below) | core extracted | CI run (ring_supply_bend) |
| detector_count | ±1 step | -1 to +1 steps at all 33 samples of each window, 15 runs (5 mismatch samples at each corner), the ring swept over the bench's 3 to 16 uA | core extracted | CI run |
| ring_linearity | 0.5 C | 0.20 C at tt, 1.66 C at ss_cold, 0.26 C at ff_hot, missed at ss_cold after four attempts (doc/design_notes.rst, sections 1.5 and 1.9) | core extracted | CI run |
| startup_time | 10 us | 0.97 to 1.10 us, 9 points, the bias loaded with the pair and the V-to-I | schematic | `signoff sim signoff/loctherm.toml startup --corner tt,ss_cold,ff_hot`, after the CI run |
| startup_en_time (own row) | 10 us | 0.27 to 0.38 us, 9 points | schematic | the same run |
| phase_margin | 55 deg | 57.2 to 61.9 deg, 9 points, the V-to-I loaded with the ring's input | core extracted | CI run |
| detector_decode (own row) | 0 errors | 0 errors in 246 windows | RTL | CI run |
| vtoi_mode_change (own row) | ±0.3 C | +0.007 C at tt, +0.014 C at ss_cold, -0.025 C at ff_hot | core extracted | CI run |
| vtoi_mode_change_mismatch (own row) | ±0.5 C, five samples | -0.065 to +0.068 C; on 20 samples a corner 0.055, 0.130 and 0.041 C (1 sigma), worst +0.234 C | core extracted; 20 samples with the ring's schematic as the load | CI run; `signoff sim signoff/loctherm.toml vtoi --corner tt,ss_cold,ff_hot --samples 20` |
| vtoi_cascode_margin (own row) | 50 mV | 57.9 mV at ff_hot with the negative input at 0.40 V (148 mV at tt, 209 mV at ss_cold) | core extracted | CI run |
| vtoi_top_range, vtoi_bottom_range (own rows) | ±1 mV | top -0.003 to +0.027 mV, bottom -0.003 to +0.000 mV from 0.55 to 0.93 V | core extracted | CI run |
| mirror_ratio (own row) | 0.5%, sigma of 20 samples | 0.26% at tt, 0.37% at ss_cold, 0.18% at ff_hot | schematic | CI run |
| ring_supply_bend (own row) | ±0.8 C at 27 C | -1.23 C at tt, -2.94 C at ss, -0.15 C at ff: the drawn ring bends +1.30, +2.67 and +0.60 C at the 27 C input on 1.08 V and +0.07, -0.27 and +0.46 C on 1.32 V; missed at tt and ss | core extracted | CI run |
| ring_span (own row) | at least 880 steps | 898 steps at ss, -40 C on 1.32 V (970 on 1.08 V) | core extracted | CI run |
| ring_mid_frequency (own row, signoff/core.toml) | 80 to 125 MHz | 95.5 MHz at ss_cold, 100.3 MHz at tt, 112.9 MHz at ff_hot | extracted | CI run |
| DRC and LVS of ring, coarse_counter and latch_bank (signoff/core.toml) | no violation, match | no violation; 135, 142 and 206 devices match | layout | CI run |

The model rows, the agreement row and the logic's bench and flow rows wait for their parts (signoff/pending).
Design checks without a row of their own are make targets or benches of benches/records.toml.

| Check | Limit | Figure | Run |
|---|---|---|---|
| Conversion at tt with the time step bound halved, against the 0.1 ns bound | 0.1 C | -0.125 C (code 432 against 434), missed by one code: N1 and N2 moved by one step each, N3 not at all, and one step of N1 or N2 is worth about 0.16 C in a single conversion | the conversion of the CI run and `signoff sim benches/records.toml conversion_fine --corner tt` on the same netlist, compared by scripts/convergence.tcl (`make convergence` runs both) |
| DEM average of ΔVbe against the pair's DC ΔVbe, -40 and 125 C | ±0.05 mV | -0.015 to +0.022 mV at 3 corners with the strong-inversion mirror (+0.0074 and +0.0036 mV at tt) | `signoff sim benches/records.toml pair_dem --corner C --at temp=-40,125` for each corner, the runs of `make pair-dem` |
| Pair in the DEM reset state (unit 0 on force_a, hold and chop low), both sense nodes at a diode voltage | 0.35 to 0.95 V | sense_a 0.504 to 0.736 V, sense_b 0.430 to 0.693 V, 3 corners | `make pair-reset` |
| Ring, counter and latch bank at 5.5 uA and at 205 MHz: counter steps, copy, sampled words | no error, no unsettled bit | 0 errors at 64 to 79 MHz and at 204 to 205 MHz, 3 corners, on the schematics before the core was drawn; not rerun since | `make core-check` |
| Ring alone on an ideal current at five points between the references | 0.3 C | 0.18 C at tt, 2.34 C at ss_cold, 1.07 C at ff_hot, extracted; 79.6 uA from the supply at tt on 8.14 uA; the span at ss_cold on 1.32 V 977 steps | `signoff sim signoff/loctherm.toml ring_check --corner tt,ss_cold,ff_hot --samples 0` |
| Ring period after ring_on rises, within 0.05% of its steady value | 125 ns | 52.6 to 79.8 ns at 5.81 and 10.47 uA at ss_cold and ff_hot, extracted | `signoff sim signoff/loctherm.toml ring_restart --corner ss_cold,ff_hot --samples 0` |
| Curve constants against a fresh DC sweep of the pair | 0.02 mV | 0.011 mV | `make check-curve` |
| Logic against an ideal ring: whole conversions, ring_on, en, start, stalls, bubbles, reset | no error | 2,037 checks in nine benches, 0 errors; 48 tests passed | `make test` |
| Counter settling after a ph0 edge at 200 MHz | one step, 0.5 ns | 0.555 ns at ss_cold, 0.359 ns at tt, 0.263 ns at ff_hot, extracted; missed at ss_cold (signoff/pending) | `signoff sim benches/records.toml coarse_counter_sizing --corner tt,ss_cold,ff_hot --samples 0` with the bench's port estimates cut to the 5 fF outside the block |
| Sampler: rising data sampled later than falling data | a quarter step, 125 ps | 228 ps at ss_cold, 125 ps at tt, 75 ps at ff_hot, extracted; missed at ss_cold (signoff/pending) | `signoff sim benches/records.toml latch_bank_sizing --corner tt,ss_cold,ff_hot --samples 0 --at wire=0` |
| Latch bank clock skew across the three branches | a quarter step, 125 ps | 0.5 to 1.2 ps, extracted | the same run |
| OTA folding PMOS above their saturation voltage | about 50 mV | 16.5 to 28.1 mV at the three corners (was -16 to -35 mV); missed (signoff/pending) | an operating point of the vtoi bench's circuit |

The real-number model takes its statistics from the block benches below, each with 20 fixed-seed mismatch
samples a corner (`signoff sim signoff/loctherm.toml pair_mirror` and `vtoi` with `--samples 20`). The
conversion rows run without mismatch.

| Block figure | tt (27 C) | ss_cold (-40 C) | ff_hot (125 C) |
|---|---|---|---|
| ΔVbe of the nine static configurations, mean over samples | 54.32 to 55.77 mV | 41.72 to 42.84 mV | 73.22 to 75.18 mV |
| ΔVbe of one configuration, 1 sigma | 0.98 to 1.74 mV | 0.75 to 1.34 mV | 1.32 to 2.35 mV |
| ΔVbe averaged over the nine configurations | 55.080 ± 0.015 mV | 42.308 ± 0.011 mV | 74.244 ± 0.021 mV |
| Mirror ratio, chop low, mean and 1 sigma | -0.098 ± 0.264% | -0.135 ± 0.371% | -0.071 ± 0.185% |
| Mirror ratio after the chop | -0.0012 ± 0.0002% | -0.0023 ± 0.0003% | -0.0008 ± 0.0002% |
| V-to-I offset change between modes, mean and 1 sigma | +0.004 ± 0.055 C | +0.024 ± 0.130 C | -0.020 ± 0.041 C |

Each block's shortest bench also ran once at four crossed corners inside the specification's ranges, outside
the CI (`make crossed`, from benches/crossed.toml), on the netlist before the OTA's re-bias and the drawn
core; it has not been rerun since. The V-to-I's top source failed at the second crossing,
where the 1.5/4 um device drove the OTA's output into its floor with the input at 0.93 V (top error moved by
1.71 mV); it is now 3/4 um, and the table gives the figures after that change. The detector and ring runs
were made on the same ring, counter, latch bank and logic.

| Crossing | Start-up (supply, en) | Phase margin | V-to-I: mode change, top range, cascode margin | Mirror and cascode margins | Ring alone | Detector count, top of sweep |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, fast passives | 1.04, 0.39 us | 59.1 deg | -0.054 C, -0.023 mV, 200 mV | 71, 54 mV | 0.20 C | -1 step, 178 MHz |
| ff, 125 C, 1.08 V, slow passives | 0.99, 0.38 us | 62.7 deg | +0.123 C, -0.280 mV, 62 mV | 82, 107 mV | 0.40 C | +1 step, 215 MHz |
| ss, 125 C, 1.32 V | 1.00, 0.38 us | 61.2 deg | +0.049 C, -0.045 mV, 57 mV | 109, 236 mV | 0.13 C | -1 step, 186 MHz |
| ff, -40 C, 1.08 V | 1.04, 0.38 us | 61.0 deg | -0.077 C, -0.027 mV, 197 mV | 53, 73 mV | 0.19 C | +1 step, 183 MHz |

## 2 Getting started

The kit is found through PDK_ROOT (ihp-sg13g2 under it). One conversion of the whole macro at the typical
corner, which takes a little over an hour on one core, and the project's own tests:

```
make convert
make test
```

## 3 Sign-off

The project needs `signoff`, the sign-off command of the team, on the PATH. `make signoff` runs it on
signoff/loctherm.toml, and CI (.ci/run) runs it whole on each configuration in signoff/. A run is signed off
only when its last line is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

## 4 Simulation time

Every block is simulated as transistors with the kit's PSP and VBIC models, and the logic runs in Icarus
through d_cosim. The drawn core is simulated from Magic's extraction with coupling capacitance, which adds
capacitors but no nodes. Every bench integrates with the trapezoidal rule and bounds its time step at 0.1 ns,
except the start-up bench, which has no running ring and takes gear. The table below gives the size of each
block, since a time point costs about the same for every MOS of the netlist.

| Block | MOS |
|---|---|
| bias | 14 |
| pair (nine units of four npn13G2, 36 HBTs besides) | 163 |
| input_switch | 28 |
| vtoi, with its two OTAs of 33 | 96 |
| ring | 135 |
| coarse_counter | 142 |
| latch_bank | 206 |
| whole macro | 784 |

The table below gives the CPU time of the benches on this machine, one thread a run, each from the start of
its deck to the end of its log in the CI run, where eight runs share the eight cores.

| Bench | Simulated | CPU time |
|---|---|---|
| conversion (whole macro, 784 MOS) | 9.9 us, the ring running 105 of 153 cycles | 60 CPU-minutes at tt, 54 at ss_cold, 66 at ff_hot |
| detector (ring, counter, latch bank, logic) | 3.6 us, one window | 12.5 to 13.4 CPU-minutes at ss_cold, 13.6 to 14.3 at tt, 14.9 to 16.0 at ff_hot |
| linearity (V-to-I and ring) | 5 x 0.4 us | 3.7 to 4.1 CPU-minutes |
| ring_supply (V-to-I and ring) | 6 x 0.3 us | 3.2 to 3.7 CPU-minutes |
| startup | 20 us with gear, two bias instances with their loads | about 50 CPU-seconds a point |
| stability | AC and a 5 us step | about 16 CPU-seconds a point |
| vtoi, pair_mirror | DC sweeps and operating points | about 10 CPU-seconds a run |
| ring_mid (ring alone, signoff/core.toml) | 1 us | 46 to 51 CPU-seconds |

A conversion costs about 60 CPU-minutes at tt, above the 45 at which the supply bench's two conversions a
corner would fit in the CI beside the conversion rows. The supply bench is therefore a recorded make target
(`make supply`, from benches/records.toml, which stretches every time-out) and supply_change stands in
signoff/pending, missed at tt and ss. Each bench's minutes are about 1.5 times its CPU time. The CI run
(.ci/run on a clean clone with an empty HOME, nothing else on the machine, 2026-12-22) took 69 minutes on 8
cores; the conversions set its length. It ended with SIGNOFF PASS for signoff/core.toml and 48 tests passed,
but with SIGNOFF FAIL for signoff/loctherm.toml: every failed row stood on the pending list, and the planted
start-up fault was not caught, because with the extracted ring as the V-to-I's load in the start-up bench the
faulty bias's run at ss_cold and -40 C stopped with 'timestep too small' instead of reporting a start-up that
never came. The start-up bench now loads the V-to-I with a copy of the ring's input diode and starts both of
its runs from 0 V. On a copy with the fault's patch the same bench then read 1000 us at ss_cold and -40 C
(caught), and without it 0.97 to 1.10 us at all nine points (`signoff sim signoff/loctherm.toml startup
--corner tt,ss_cold,ff_hot` on each). The whole CI was not run again after that change.

## 5 Drawn core

The ring, coarse counter and latch bank are drawn by scripts/core_layout.tcl, which Magic runs in batch
(`make core`, into build/core/). The script reads no netlist. Each leaf cell is drawn by hand, with every
device from the kit's generator at written coordinates and every wire as written, and each block is a row or
array of those cells by abutment with the short wires between them written out. Every bench of
signoff/loctherm.toml simulates the three blocks extracted, with their wiring.

The ring is a row of seven cells: a control cell with the enable driver and the input mirror, a tied-off
copy of a buffer half, the five stages in the order 1 5 2 4 3, so that no link spans more than two cells, a
tied-off copy of a stage half, and the eight dummy clock loads. Every stage therefore has the same
neighbours. A stage cell holds the stage and its two phase buffers. The links between stages run in bands
above and below the row, with a stage's two outputs always in different bands. The ten phase wires run on
metal4 over the whole block to its right edge, one length each and shielded from the rails, and
complementary phases are never neighbours.

The latch bank is three rows of six samplers. Each row is clocked by one branch driver at its centre, and
the root sits in the middle row's driver cell. Row 0 (ck0) samples ph0 to ph4 and g0, row 1 (ck1) ph5 to ph9
and g1, row 2 (ck2) g2, g3 and c0 to c3, so complementary phases sit in different rows. Every input runs on a
full-width metal3 track between vdd shields, with a drop the full height of its lane, so the 18 inputs match
in length and load. A sampler's dynamic node x stays on about 3 um of metal1 inside its cell.

The coarse counter is two rows, the counter below and the copy register above, each a strap, a clock buffer
and four flip-flop cells of one drawing, with the next-state logic at the right end of the counter row. Each
phase sees only the one small gate that the ring copies as a dummy load, and a buffer after it drives ckb.

The table below gives each drawn block and its extracted wiring on the nets that matter
(`signoff extract signoff/core.toml CELL`; sizes from the CI run).

| Block | MOS | Size | Area | Wiring |
|---|---|---|---|---|
| ring | 135, and 22 tied-off dummies | 109.5 x 23.8 um | 2607 um2 | ring nodes 9.1 to 10.8 fF, phases 12.9 to 14.6 fF |
| coarse_counter | 142 | 64.6 x 22.5 um | 1459 um2 | g0 to g3 19.2 to 24.8 fF, ckb0 and ckb5 18.3 and 18.1 fF |
| latch_bank | 206 | 54.0 x 45.1 um | 2434 um2 | branches 13.10 to 13.24 fF, root 9.67 fF, inputs 17.5 to 17.7 fF |

signoff/core.toml judges the drawn blocks: DRC in the kit's KLayout deck, LVS by Magic and netgen against
cells/, and the ring alone on its extracted netlist at 8.14 uA, the V-to-I's output midway between the
references. A planted fault lands ph3 and ph4 on each other's sampler and must fail LVS of the latch bank.
Each block has a sizing bench that holds its schematic with the extracted wiring as estimates (`make
sizing`). doc/core_layout.png is the plot of the three blocks (`make core-plot`, scripts/core_plot.py, from
the GDS).

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level |
| rtl/ | Logic in SystemVerilog, with the generated curve constants |
| benches/ | ngspice decks of the rows and of the design checks |
| scripts/ | Tcl scripts, the curve fit and the layout of the drawn core among them, and the core's plot |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the project's own measurements and logic |
| doc/ | Datasheet, design review and design notes |
