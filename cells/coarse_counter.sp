* ----------------------------------------------------------------------
* coarse_counter.sp    gray counter on ph0, copy register on ph5
* ----------------------------------------------------------------------

.subckt coarse_counter vdd vss ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3

* ======================================================================
* Clock inputs
* ======================================================================

* The flip-flops take the falling edge of the inverted phase, so each
* phase carries the one small gate that the ring copies as a dummy.
xmka0n     ckb0    ph0     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ load on ph0, copied as ring dummy
xmka0p     ckb0    ph0     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ load on ph0, copied as ring dummy
xmka5n     ckb5    ph5     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ load on ph5, copied as ring dummy
xmka5p     ckb5    ph5     vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ load on ph5, copied as ring dummy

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

xmf0ap     f0x     d0      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf0cn     f0x     ckb0    f0a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf0an     f0a     d0      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf0fp     f0b     ckb0    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf0ep     f0y     f0x     f0b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf0pn     f0y     ckb0    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmf0hp     f0c     f0y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf0gp     f0qb    ckb0    f0c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf0hn     f0qb    f0y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmf0on     g0      f0qb    vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, drives logic, register and sampler
xmf0op     g0      f0qb    vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ output, drives logic, register and sampler

xmf1ap     f1x     d1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf1cn     f1x     ckb0    f1a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf1an     f1a     d1      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf1fp     f1b     ckb0    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf1ep     f1y     f1x     f1b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf1pn     f1y     ckb0    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmf1hp     f1c     f1y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf1gp     f1qb    ckb0    f1c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf1hn     f1qb    f1y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmf1on     g1      f1qb    vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, drives logic, register and sampler
xmf1op     g1      f1qb    vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ output, drives logic, register and sampler

xmf2ap     f2x     d2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf2cn     f2x     ckb0    f2a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf2an     f2a     d2      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf2fp     f2b     ckb0    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf2ep     f2y     f2x     f2b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf2pn     f2y     ckb0    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmf2hp     f2c     f2y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf2gp     f2qb    ckb0    f2c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf2hn     f2qb    f2y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmf2on     g2      f2qb    vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, drives logic, register and sampler
xmf2op     g2      f2qb    vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ output, drives logic, register and sampler

xmf3ap     f3x     d3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf3cn     f3x     ckb0    f3a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf3an     f3a     d3      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmf3fp     f3b     ckb0    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf3ep     f3y     f3x     f3b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmf3pn     f3y     ckb0    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmf3hp     f3c     f3y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf3gp     f3qb    ckb0    f3c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmf3hn     f3qb    f3y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmf3on     g3      f3qb    vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, drives logic, register and sampler
xmf3op     g3      f3qb    vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ output, drives logic, register and sampler

* ======================================================================
* Copy register
* ======================================================================

xmr0ap     r0x     g0      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr0cn     r0x     ckb5    r0a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr0an     r0a     g0      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr0fp     r0b     ckb5    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr0ep     r0y     r0x     r0b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr0pn     r0y     ckb5    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmr0hp     r0c     r0y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr0gp     r0qb    ckb5    r0c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr0hn     r0qb    r0y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmr0on     c0      r0qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xmr0op     c0      r0qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

xmr1ap     r1x     g1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr1cn     r1x     ckb5    r1a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr1an     r1a     g1      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr1fp     r1b     ckb5    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr1ep     r1y     r1x     r1b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr1pn     r1y     ckb5    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmr1hp     r1c     r1y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr1gp     r1qb    ckb5    r1c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr1hn     r1qb    r1y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmr1on     c1      r1qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xmr1op     c1      r1qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

xmr2ap     r2x     g2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr2cn     r2x     ckb5    r2a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr2an     r2a     g2      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr2fp     r2b     ckb5    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr2ep     r2y     r2x     r2b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr2pn     r2y     ckb5    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmr2hp     r2c     r2y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr2gp     r2qb    ckb5    r2c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr2hn     r2qb    r2y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmr2on     c2      r2qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xmr2op     c2      r2qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

xmr3ap     r3x     g3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr3cn     r3x     ckb5    r3a     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr3an     r3a     g3      vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is high
xmr3fp     r3b     ckb5    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr3ep     r3y     r3x     r3b     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ evaluate, series p at twice the width
xmr3pn     r3y     ckb5    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ discharge while the clock is high
xmr3hp     r3c     r3y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr3gp     r3qb    ckb5    r3c     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, weak pull-up limits the glitch
xmr3hn     r3qb    r3y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, pull-down
xmr3on     c3      r3qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xmr3op     c3      r3qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* output wires
cw_g0 g0 vss 5f  $ wire estimate
cw_g1 g1 vss 5f  $ wire estimate
cw_g2 g2 vss 5f  $ wire estimate
cw_g3 g3 vss 5f  $ wire estimate
cw_c0 c0 vss 5f  $ wire estimate
cw_c1 c1 vss 5f  $ wire estimate
cw_c2 c2 vss 5f  $ wire estimate
cw_c3 c3 vss 5f  $ wire estimate

.ends coarse_counter
