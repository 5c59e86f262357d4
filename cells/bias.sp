* ----------------------------------------------------------------------
* bias.sp    self-biased current reference with start-up
* ----------------------------------------------------------------------

.subckt bias vdd vss en pbias nbias

* enable drivers
xm_en1n     en_b          en      vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_en1p     en_b          en      vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_en2n     en_buf        en_b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ drives one small gate
xm_en2p     en_buf        en_b    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges

* ======================================================================
* Beta multiplier core
* ======================================================================

xm_n1       nbias         nbias   vss            vss  sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ the NMOS unit that consumers copy
xm_n2       pbias         nbias   resistor_top   vss  sg13_lv_nmos w=1u l=2u ng=1 m=4 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ 4x unit, the density ratio of the multiplier
xm_p1       nbias         pbias   vdd            vdd  sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ the PMOS unit that consumers copy
xm_p2       pbias         pbias   vdd            vdd  sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ equal to xm_p1, 1:1 mirror
xr_core     resistor_top  vss     vss            rppd w=0.5u l=150u  $ 77 kohm, about 1 uA at tt and 27 C

* ======================================================================
* Start-up
* ======================================================================

* The pull-up is on only while enabled, so power-down draws nothing.
xm_su_up    kick          en_b    vdd  vdd  sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ long and narrow, about 0.3 uA
xm_su_sense kick          nbias   vss  vss  sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ unit copy overpowers the pull-up once running
xm_su_off   kick          en_b    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ holds the kick low in power-down
xm_su_kick  pbias         kick    vss  vss  sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ modest pull, limits the start-up overshoot

* ======================================================================
* Power-down clamps
* ======================================================================

xm_pd_p     pbias         en_buf  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ pbias to vdd when en is low
xm_pd_n     nbias         en_b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ nbias to vss when en is low

.ends bias
