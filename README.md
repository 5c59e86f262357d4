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

{{RESULTS}}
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

{{SIMTIME}}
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
