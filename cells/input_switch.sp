* ----------------------------------------------------------------------
* input_switch.sp    V-to-I input selector
* ----------------------------------------------------------------------

.subckt input_switch vdd vss s_lo s_hi s_pair ref_lo ref_hi ref_cm sense_a sense_b inp inn

* ======================================================================
* Select drivers
* ======================================================================

* The low reference is also the idle mode, taken while no select is high
* (at power-up and in reset), so the V-to-I inputs never float.
xmd1n  lo_b     s_lo     vss      vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u  $ minimum, one gate load for the logic
xmd1a  lo_b     hi_b     lo_idle  vss  sg13_lv_nmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x, two in series
xmd1b  lo_idle  pair_b   vss      vss  sg13_lv_nmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x, two in series
xmd1p  lo_b     s_lo     lo_pull  vdd  sg13_lv_pmos  w=1.2u    l=0.13u  ng=1  ad=0.36p   as=0.36p   pd=3u    ps=3u     $ 2x NMOS, in series with the pair below
xmd1c  lo_pull  hi_b     vdd      vdd  sg13_lv_pmos  w=1.2u    l=0.13u  ng=1  ad=0.36p   as=0.36p   pd=3u    ps=3u     $ matches xmd1p
xmd1d  lo_pull  pair_b   vdd      vdd  sg13_lv_pmos  w=1.2u    l=0.13u  ng=1  ad=0.36p   as=0.36p   pd=3u    ps=3u     $ matches xmd1p
xmd2n  lo_on    lo_b     vss      vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u  $ minimum, drives two switch gates
xmd2p  lo_on    lo_b     vdd      vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x NMOS for balanced edges

xmd3n  hi_b     s_hi     vss      vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u  $ minimum, one gate load for the logic
xmd3p  hi_b     s_hi     vdd      vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x NMOS for balanced edges
xmd4n  hi_on    hi_b     vss      vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u  $ minimum, drives two switch gates
xmd4p  hi_on    hi_b     vdd      vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x NMOS for balanced edges

xmd5n  pair_b   s_pair   vss      vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u  $ minimum, one gate load for the logic
xmd5p  pair_b   s_pair   vdd      vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x NMOS for balanced edges
xmd6n  pair_on  pair_b   vss      vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u  $ minimum, drives two switch gates
xmd6p  pair_on  pair_b   vdd      vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u  $ 2x NMOS for balanced edges

* ======================================================================
* Transmission gates
* ======================================================================

* Both inputs see the same gates in every mode, so the charge that a mode
* change injects is common to inp and inn.

* low reference
xmlpn  inp      lo_on    ref_lo   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u  $ passes the low end at 1.08 V
xmlpp  inp      lo_b     ref_lo   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u  $ passes the high end, 2x for mobility
xmlnn  inn      lo_on    ref_cm   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u  $ matches the inp gate
xmlnp  inn      lo_b     ref_cm   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u  $ matches the inp gate

* high reference
xmhpn  inp      hi_on    ref_hi   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u  $ passes the low end at 1.08 V
xmhpp  inp      hi_b     ref_hi   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u  $ passes the high end, 2x for mobility
xmhnn  inn      hi_on    ref_cm   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u  $ matches the inp gate
xmhnp  inn      hi_b     ref_cm   vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u  $ matches the inp gate

* pair
xmppn  inp      pair_on  sense_a  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u  $ passes the low end at 1.08 V
xmppp  inp      pair_b   sense_a  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u  $ passes the high end, 2x for mobility
xmpnn  inn      pair_on  sense_b  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u  $ matches the inp gate
xmpnp  inn      pair_b   sense_b  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u  $ matches the inp gate

.ends input_switch
