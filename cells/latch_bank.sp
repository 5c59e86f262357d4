* ----------------------------------------------------------------------
* latch_bank.sp    eighteen samplers on clk with balanced clock tree
* ----------------------------------------------------------------------

* ======================================================================
* Sampler
* ======================================================================

* TSPC flip-flop without keepers. Each dynamic node is held for half a
* clock period (31 ns), which the leakage at 125 C and 1.32 V allows.

.subckt latch_bank_sampler vdd vss d ck q

xmap       a        d        vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xmcp       x        ck       a        vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xman       x        d        vss      vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xmpp       y        ck       vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xmen       y        x        b        vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xmfn       b        ck       vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xmhp       qb       y        vdd      vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xmgn       qb       ck       c        vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xmhn       c        y        vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xmon       q        qb       vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xmop       q        qb       vdd      vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

.ends latch_bank_sampler

* ======================================================================
* Bank
* ======================================================================

.subckt latch_bank vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17

* ======================================================================
* Clock tree
* ======================================================================

* Sized on benches/latch_bank_sizing.sp with the wiring of the drawn bank
* (signoff extract signoff/core.toml latch_bank): 13.2 fF a branch, 9.7 fF
* on ckr and 6.2 fF on clk. Each branch inverter is three fingers of
* 0.6/0.3 um and the root two.
xmkrn      ckr     clk     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ root, three branch gates and 9.7 fF of ckr
xmkrp      ckr     clk     vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ root, three branch gates and 9.7 fF of ckr
xmk0n      ck0     ckr     vss     vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.7u ps=2.7u  $ 24 sampler gates and 13.2 fF of wire
xmk0p      ck0     ckr     vdd     vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.2u ps=4.2u  $ 24 sampler gates and 13.2 fF of wire
xmk1n      ck1     ckr     vss     vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.7u ps=2.7u  $ 24 sampler gates and 13.2 fF of wire
xmk1p      ck1     ckr     vdd     vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.2u ps=4.2u  $ 24 sampler gates and 13.2 fF of wire
xmk2n      ck2     ckr     vss     vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.7u ps=2.7u  $ 24 sampler gates and 13.2 fF of wire
xmk2p      ck2     ckr     vdd     vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.54p as=0.54p pd=4.2u ps=4.2u  $ 24 sampler gates and 13.2 fF of wire

* ======================================================================
* Samplers
* ======================================================================

* One row of six a branch. Complementary phases sit on different rows.
xsample0   vdd vss ph0  ck0 q0   latch_bank_sampler
xsample1   vdd vss ph1  ck0 q1   latch_bank_sampler
xsample2   vdd vss ph2  ck0 q2   latch_bank_sampler
xsample3   vdd vss ph3  ck0 q3   latch_bank_sampler
xsample4   vdd vss ph4  ck0 q4   latch_bank_sampler
xsample10  vdd vss g0   ck0 q10  latch_bank_sampler
xsample5   vdd vss ph5  ck1 q5   latch_bank_sampler
xsample6   vdd vss ph6  ck1 q6   latch_bank_sampler
xsample7   vdd vss ph7  ck1 q7   latch_bank_sampler
xsample8   vdd vss ph8  ck1 q8   latch_bank_sampler
xsample9   vdd vss ph9  ck1 q9   latch_bank_sampler
xsample11  vdd vss g1   ck1 q11  latch_bank_sampler
xsample12  vdd vss g2   ck2 q12  latch_bank_sampler
xsample13  vdd vss g3   ck2 q13  latch_bank_sampler
xsample14  vdd vss c0   ck2 q14  latch_bank_sampler
xsample15  vdd vss c1   ck2 q15  latch_bank_sampler
xsample16  vdd vss c2   ck2 q16  latch_bank_sampler
xsample17  vdd vss c3   ck2 q17  latch_bank_sampler

.ends latch_bank
