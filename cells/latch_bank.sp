* ----------------------------------------------------------------------
* latch_bank.sp    eighteen samplers on clk with balanced clock tree
* ----------------------------------------------------------------------

.subckt latch_bank vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17

* ======================================================================
* Clock tree
* ======================================================================

xmkrn      ckr     clk     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ root, one light gate on the clock wire
xmkrp      ckr     clk     vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ root, one light gate on the clock wire
xmk0n      ck0     ckr     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ drives six samplers
xmk0p      ck0     ckr     vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ drives six samplers
xmk1n      ck1     ckr     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ drives six samplers
xmk1p      ck1     ckr     vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ drives six samplers
xmk2n      ck2     ckr     vss     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ drives six samplers
xmk2p      ck2     ckr     vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ drives six samplers

* ======================================================================
* Samplers
* ======================================================================

* TSPC flip-flops without keepers. Each dynamic node is held for half a
* clock period (31 ns), which the leakage at 125 C and 1.32 V allows.

* ph0
xms0ap     s0a     ph0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms0cp     s0x     ck0     s0a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms0an     s0x     ph0     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms0pp     s0y     ck0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms0en     s0y     s0x     s0b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms0fn     s0b     ck0     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms0hp     s0qb    s0y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms0gn     s0qb    ck0     s0c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms0hn     s0c     s0y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms0on     q0      s0qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms0op     q0      s0qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph1
xms1ap     s1a     ph1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms1cp     s1x     ck0     s1a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms1an     s1x     ph1     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms1pp     s1y     ck0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms1en     s1y     s1x     s1b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms1fn     s1b     ck0     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms1hp     s1qb    s1y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms1gn     s1qb    ck0     s1c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms1hn     s1c     s1y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms1on     q1      s1qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms1op     q1      s1qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph2
xms2ap     s2a     ph2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms2cp     s2x     ck0     s2a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms2an     s2x     ph2     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms2pp     s2y     ck0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms2en     s2y     s2x     s2b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms2fn     s2b     ck0     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms2hp     s2qb    s2y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms2gn     s2qb    ck0     s2c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms2hn     s2c     s2y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms2on     q2      s2qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms2op     q2      s2qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph3
xms3ap     s3a     ph3     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms3cp     s3x     ck0     s3a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms3an     s3x     ph3     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms3pp     s3y     ck0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms3en     s3y     s3x     s3b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms3fn     s3b     ck0     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms3hp     s3qb    s3y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms3gn     s3qb    ck0     s3c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms3hn     s3c     s3y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms3on     q3      s3qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms3op     q3      s3qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph4
xms4ap     s4a     ph4     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms4cp     s4x     ck0     s4a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms4an     s4x     ph4     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms4pp     s4y     ck0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms4en     s4y     s4x     s4b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms4fn     s4b     ck0     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms4hp     s4qb    s4y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms4gn     s4qb    ck0     s4c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms4hn     s4c     s4y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms4on     q4      s4qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms4op     q4      s4qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph5
xms5ap     s5a     ph5     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms5cp     s5x     ck0     s5a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms5an     s5x     ph5     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms5pp     s5y     ck0     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms5en     s5y     s5x     s5b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms5fn     s5b     ck0     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms5hp     s5qb    s5y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms5gn     s5qb    ck0     s5c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms5hn     s5c     s5y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms5on     q5      s5qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms5op     q5      s5qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph6
xms6ap     s6a     ph6     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms6cp     s6x     ck1     s6a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms6an     s6x     ph6     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms6pp     s6y     ck1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms6en     s6y     s6x     s6b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms6fn     s6b     ck1     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms6hp     s6qb    s6y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms6gn     s6qb    ck1     s6c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms6hn     s6c     s6y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms6on     q6      s6qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms6op     q6      s6qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph7
xms7ap     s7a     ph7     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms7cp     s7x     ck1     s7a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms7an     s7x     ph7     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms7pp     s7y     ck1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms7en     s7y     s7x     s7b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms7fn     s7b     ck1     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms7hp     s7qb    s7y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms7gn     s7qb    ck1     s7c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms7hn     s7c     s7y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms7on     q7      s7qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms7op     q7      s7qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph8
xms8ap     s8a     ph8     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms8cp     s8x     ck1     s8a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms8an     s8x     ph8     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms8pp     s8y     ck1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms8en     s8y     s8x     s8b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms8fn     s8b     ck1     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms8hp     s8qb    s8y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms8gn     s8qb    ck1     s8c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms8hn     s8c     s8y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms8on     q8      s8qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms8op     q8      s8qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* ph9
xms9ap     s9a     ph9     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms9cp     s9x     ck1     s9a     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms9an     s9x     ph9     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms9pp     s9y     ck1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms9en     s9y     s9x     s9b     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms9fn     s9b     ck1     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms9hp     s9qb    s9y     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms9gn     s9qb    ck1     s9c     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms9hn     s9c     s9y     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms9on     q9      s9qb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms9op     q9      s9qb    vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* g0
xms10ap    s10a    g0      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms10cp    s10x    ck1     s10a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms10an    s10x    g0      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms10pp    s10y    ck1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms10en    s10y    s10x    s10b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms10fn    s10b    ck1     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms10hp    s10qb   s10y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms10gn    s10qb   ck1     s10c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms10hn    s10c    s10y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms10on    q10     s10qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms10op    q10     s10qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* g1
xms11ap    s11a    g1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms11cp    s11x    ck1     s11a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms11an    s11x    g1      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms11pp    s11y    ck1     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms11en    s11y    s11x    s11b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms11fn    s11b    ck1     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms11hp    s11qb   s11y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms11gn    s11qb   ck1     s11c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms11hn    s11c    s11y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms11on    q11     s11qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms11op    q11     s11qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* g2
xms12ap    s12a    g2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms12cp    s12x    ck2     s12a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms12an    s12x    g2      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms12pp    s12y    ck2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms12en    s12y    s12x    s12b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms12fn    s12b    ck2     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms12hp    s12qb   s12y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms12gn    s12qb   ck2     s12c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms12hn    s12c    s12y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms12on    q12     s12qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms12op    q12     s12qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* g3
xms13ap    s13a    g3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms13cp    s13x    ck2     s13a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms13an    s13x    g3      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms13pp    s13y    ck2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms13en    s13y    s13x    s13b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms13fn    s13b    ck2     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms13hp    s13qb   s13y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms13gn    s13qb   ck2     s13c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms13hn    s13c    s13y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms13on    q13     s13qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms13op    q13     s13qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* c0
xms14ap    s14a    c0      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms14cp    s14x    ck2     s14a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms14an    s14x    c0      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms14pp    s14y    ck2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms14en    s14y    s14x    s14b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms14fn    s14b    ck2     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms14hp    s14qb   s14y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms14gn    s14qb   ck2     s14c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms14hn    s14c    s14y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms14on    q14     s14qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms14op    q14     s14qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* c1
xms15ap    s15a    c1      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms15cp    s15x    ck2     s15a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms15an    s15x    c1      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms15pp    s15y    ck2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms15en    s15y    s15x    s15b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms15fn    s15b    ck2     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms15hp    s15qb   s15y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms15gn    s15qb   ck2     s15c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms15hn    s15c    s15y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms15on    q15     s15qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms15op    q15     s15qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* c2
xms16ap    s16a    c2      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms16cp    s16x    ck2     s16a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms16an    s16x    c2      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms16pp    s16y    ck2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms16en    s16y    s16x    s16b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms16fn    s16b    ck2     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms16hp    s16qb   s16y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms16gn    s16qb   ck2     s16c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms16hn    s16c    s16y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms16on    q16     s16qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms16op    q16     s16qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* c3
xms17ap    s17a    c3      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms17cp    s17x    ck2     s17a    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ input, transparent while the clock is low
xms17an    s17x    c3      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ input, transparent while the clock is low
xms17pp    s17y    ck2     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ precharge while the clock is low
xms17en    s17y    s17x    s17b    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms17fn    s17b    ck2     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ evaluate, data device on the node
xms17hp    s17qb   s17y    vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms17gn    s17qb   ck2     s17c    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms17hn    s17c    s17y    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ hold stage, clock device on the output
xms17on    q17     s17qb   vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ output, p twice n
xms17op    q17     s17qb   vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ output, p twice n

* clock wires
cw_ck0  ck0 vss 5f  $ wire estimate
cw_ck1  ck1 vss 5f  $ wire estimate
cw_ck2  ck2 vss 5f  $ wire estimate

.ends latch_bank
