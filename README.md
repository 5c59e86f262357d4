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
counts before it maps the pair's count to temperature.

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

The table below gives each row of the specification that has a transistor bench, with the latest figure and
the run that made it. All figures are from the schematic netlists of cells/ with the kit's models; nothing is
drawn yet, so the detector row, which the specification holds on extracted transistors, is on the schematic.
Runs named by a command were made on 2026-12-20 and 2026-12-21 with the configuration of this commit.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conversion_typical | ±4.5 C at tt | not simulated to the end (section 4) | none |
| conversion | ±4.5 C at each corner | not simulated to the end (section 4) | none |
| detector_count | ±1 step | -0.63 steps at 64 MHz, +0.17 steps at 175 MHz, tt without mismatch, on the schematic; in CI the runs time out (section 4) | benches/detector.sp at tt, run by hand outside CI (123 minutes on a shared machine) |
| supply_change | ±1.0 C at 27 C | no operating point at 1.08 V; not simulated to the end (section 4) | `signoff run signoff/loctherm.toml` (CI) |
| supply_current | 200 uA at tt | not simulated to the end (section 4) | none |
| startup_time | 10 us | 0.97 to 1.14 us, 9 points | `signoff sim signoff/loctherm.toml stability startup --corner tt,ss_cold,ff_hot --samples 0` |
| startup_en_time (own row) | 10 us | 0.31 to 0.41 us, 9 points | the same run |
| phase_margin | 55 deg | 63.7 to 67.8 deg, 9 points | the same run |
| detector_decode (own row) | 0 errors | 0 errors in 246 windows | `signoff sim signoff/loctherm.toml decode --corner tt --samples 0` |
| ring_linearity | 0.5 C | 0.08 C (tt), 0.12 C (ss_cold), 1.19 C (ff_hot), missed at ff_hot | `signoff sim signoff/loctherm.toml linearity --corner tt,ss_cold,ff_hot --samples 0` |

Five design checks without a row of their own are make targets.

| Check | Limit | Figure | Run |
|---|---|---|---|
| DEM average of ΔVbe against the pair's DC ΔVbe, -40 and 125 C | ±0.05 mV | -0.016 to +0.007 mV, 3 corners | `make pair-dem` |
| Pair in the DEM reset state (unit 0 on force_a, hold and chop low), both sense nodes at a diode voltage | 0.35 to 0.95 V | sense_a 0.504 to 0.736 V, sense_b 0.430 to 0.693 V, 3 corners | `make pair-reset` |
| Ring, counter and latch bank at 5.5 uA and at 205 MHz: counter steps, copy, sampled words | no error, no unsettled bit | 0 errors at 71 to 89 MHz and at 205 MHz, 3 corners | `make core-check` |
| Curve constants against a fresh DC sweep of the pair | 0.02 mV | 0.011 mV | `make check-curve` |
| Logic against an ideal ring, whole conversions | no error | 1691 checks in seven scenarios, 0 errors | `make test` |

## 2 Getting started

The kit is found through PDK_ROOT (ihp-sg13g2 under it). One conversion of the whole macro at the typical
corner, which takes about 4 CPU-hours, and the project's own tests:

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
through d_cosim. The table below gives the cost of the benches on this machine, one thread a run.

| Bench | Simulated | CPU time | Run |
|---|---|---|---|
| conversion (whole macro) | 11 us | about 22 CPU-minutes per microsecond | first 2.7 us of benches/conversion.sp at tt |
| detector | 7.3 us | about 9 CPU-minutes per microsecond at the low end of the ring's range, about 22 at the high end | benches/detector.sp at tt |
| linearity | 5 x 0.4 us | 13.5 CPU-minutes | the linearity run of section 1 |
| startup, stability | 9 points each | under 30 CPU-seconds | the runs of section 1 |
| core check (ring, counter, latch bank, 431 MOS) | 2 x 1.2 us, after 2 x 0.15 us that set the top current | 304 CPU-seconds per microsecond at 77 MHz, 412 at 205 MHz | benches/core_check.sp at tt, run side by side with the same bench on the earlier 459-MOS netlists, which took 319 and 435 |

A conversion thus needs about 4 CPU-hours and a detector run about 1.5 CPU-hours, against the 120 minutes
of a whole CI run. The conversion, supply, current and detector benches are therefore given 2 minutes in
signoff/loctherm.toml (6 with signoff's patience), time out in CI and stand in signoff/pending. `make convert` and the other long runs
use benches/records.toml, which stretches every time-out. A whole CI run (.ci/run on a clean clone with an empty HOME, 2026-12-20) took 26 minutes on
8 cores, with other runs sharing the machine, and ended with SIGNOFF OPEN.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level |
| rtl/ | Logic in SystemVerilog, with the generated curve constants |
| benches/ | ngspice decks of the rows and of the design checks |
| scripts/ | Tcl scripts, the curve fit among them |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the project's own measurements and logic |
| doc/ | Datasheet, design review and design notes |
