* ----------------------------------------------------------------------
* coarse_counter.sp    gray counter on ph0, copy register on ph5
* ----------------------------------------------------------------------

* ======================================================================
* Flip-flop
* ======================================================================

* TSPC flip-flop on the falling edge of ckb, with a static output stage.
* qb is held dynamically while ckb is high.

.subckt coarse_counter_flop vdd vss d ckb q

xmap       x        d        vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmcn       x        ckb      a        vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xman       a        d        vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmfp       b        ckb      vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ evaluate, series pair into the wider hold stage
xmep       y        x        b        vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ evaluate, series pair into the wider hold stage
xmpn       y        ckb      vss      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmhp       c        y        vdd      vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ hold stage, series pull-up sized for qb rising in time
xmgp       qb       ckb      c        vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ hold stage, series pull-up sized for qb rising in time
xmhn       qb       y        vss      vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u  $ hold stage, pull-down into the wider output gates
xmon       q        qb       vss      vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ output, drives 19 to 25 fF of drawn wiring and the latch bank
xmop       q        qb       vdd      vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.72p as=0.72p pd=5.4u ps=5.4u  $ output, drives 19 to 25 fF of drawn wiring and the latch bank

.ends coarse_counter_flop

* ======================================================================
* Counter
* ======================================================================

.subckt coarse_counter vdd vss ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3

* ======================================================================
* Clock inputs
* ======================================================================

* The flip-flops take the falling edge of the inverted phase, so each
* phase carries the one small gate that the ring copies as a dummy. Two
* buffers follow it to drive the drawn clock wire and eight clock gates a
* branch. At ss_cold they delay ckb by about 40 ps more than the first gate
* alone on the same load, and cut its fall time from about 370 to 110 ps
* (signoff sim of benches/coarse_counter_sizing.sp with --schematic).
xmka0n     cka0     ph0      vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ load on ph0, copied as ring dummy
xmka0p     cka0     ph0      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ load on ph0, copied as ring dummy
xmkb0n     ckc0     cka0     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ buffer, a third of the last stage's gate
xmkb0p     ckc0     cka0     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ buffer, a third of the last stage's gate
xmkc0an    ckb0     ckc0     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ clock driver, one of two columns for 18 fF of wire
xmkc0ap    ckb0     ckc0     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ clock driver, one of two columns for 18 fF of wire
xmkc0bn    ckb0     ckc0     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ clock driver, one of two columns for 18 fF of wire
xmkc0bp    ckb0     ckc0     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ clock driver, one of two columns for 18 fF of wire

xmka5n     cka5     ph5      vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ load on ph5, copied as ring dummy
xmka5p     cka5     ph5      vdd      vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ load on ph5, copied as ring dummy
xmkb5n     ckc5     cka5     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ buffer, a third of the last stage's gate
xmkb5p     ckc5     cka5     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ buffer, a third of the last stage's gate
xmkc5an    ckb5     ckc5     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ clock driver, one of two columns for 18 fF of wire
xmkc5ap    ckb5     ckc5     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ clock driver, one of two columns for 18 fF of wire
xmkc5bn    ckb5     ckc5     vss      vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ clock driver, one of two columns for 18 fF of wire
xmkc5bp    ckb5     ckc5     vdd      vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ clock driver, one of two columns for 18 fF of wire

* ======================================================================
* Next state
* ======================================================================

* d0 = not (g1 xor g2 xor g3), d1 = g0 ? not (g2 xor g3) : g1,
* d2 = g1 and not g0 ? not g3 : g2, d3 = g0 or g1 ? g3 : g2.
* From 1000 the count wraps to 0000.

* complements
xmn0n      n0      g0      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ static complement for the pass gates
xmn0p      n0      g0      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ static complement for the pass gates
xmn1n      n1      g1      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ static complement for the pass gates
xmn1p      n1      g1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ static complement for the pass gates
xmn2n      n2      g2      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ static complement for the pass gates
xmn2p      n2      g2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ static complement for the pass gates
xmn3n      n3      g3      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ static complement for the pass gates
xmn3p      n3      g3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ static complement for the pass gates

* g2 xor g3
xmx23an    x23     g3      n2      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmx23ap    x23     n3      n2      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmx23bn    x23     n3      g2      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmx23bp    x23     g3      g2      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmx23n     y23     x23     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ minimum, drives two pass gates
xmx23p     y23     x23     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ minimum, drives two pass gates

* bit 0
xmd0an     d0      g1      x23     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd0ap     d0      n1      x23     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd0bn     d0      n1      y23     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd0bp     d0      g1      y23     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step

* bit 1
xmd1an     d1      g0      y23     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd1ap     d1      n0      y23     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd1bn     d1      n0      g1      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd1bp     d1      g0      g1      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step

* bit 2
xmm2an     m2      g0      g2      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmm2ap     m2      n0      g2      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmm2bn     m2      n0      n3      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmm2bp     m2      g0      n3      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd2an     d2      g1      m2      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd2ap     d2      n1      m2      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd2bn     d2      n1      g2      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd2bp     d2      g1      g2      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step

* bit 3
xmm3an     m3      g0      g3      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmm3ap     m3      n0      g3      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmm3bn     m3      n0      g2      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmm3bp     m3      g0      g2      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd3an     d3      g1      g3      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd3ap     d3      n1      g3      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd3bn     d3      n1      m3      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step
xmd3bp     d3      g1      m3      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ pass gate, settles well inside one step

* ======================================================================
* Gray counter
* ======================================================================

* An output can glitch briefly as ckb0 falls. The glitch reaches a first
* stage only after the second stage has evaluated, so it is never captured.

xflop0    vdd vss d0 ckb0 g0 coarse_counter_flop
xflop1    vdd vss d1 ckb0 g1 coarse_counter_flop
xflop2    vdd vss d2 ckb0 g2 coarse_counter_flop
xflop3    vdd vss d3 ckb0 g3 coarse_counter_flop

* ======================================================================
* Copy
* ======================================================================

* The register loads on every falling edge of ckb5 (ph5 rising), five
* steps after the counter moved, so the copy is the counter less one from a
* ph0 edge to the next ph5 edge and equal to it after that.
xcopy0    vdd vss g0 ckb5 c0 coarse_counter_flop
xcopy1    vdd vss g1 ckb5 c1 coarse_counter_flop
xcopy2    vdd vss g2 ckb5 c2 coarse_counter_flop
xcopy3    vdd vss g3 ckb5 c3 coarse_counter_flop

.ends coarse_counter
