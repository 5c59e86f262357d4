* ----------------------------------------------------------------------
* ota.sp    folded-cascode OTA with NMOS input pair
* ----------------------------------------------------------------------

.subckt ota vdd vss en pbias nbias inp inn out

* ======================================================================
* Enable driver
* ======================================================================

xmd1n  en_b   en     vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ minimum, one gate load for the logic
xmd1p  en_b   en     vdd    vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ 2x NMOS for balanced edges
xmd2n  en_on  en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ minimum, drives two small gates
xmd2p  en_on  en_b   vdd    vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ 2x NMOS for balanced edges

* ======================================================================
* Local biases
* ======================================================================

* NMOS gate nl
xmb1   psw1   pbias  vdd    vdd  sg13_lv_pmos  w=2u      l=2u     ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u   $ pbias unit copy, 1 uA
xms1   nl     en_on  psw1   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ enable, an NMOS because nl sits low
xmb2   nl     nl     vss    vss  sg13_lv_nmos  w=8u      l=8u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ low density, sinks saturate near 0.1 V
xms2   nl     en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ off: nl at vss

* NMOS cascode gate vcn
xmb3   psw3   pbias  vdd    vdd  sg13_lv_pmos  w=2u      l=2u     ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u   $ pbias unit copy, 1 uA
xms3   vcn    en_on  psw3   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ enable, an NMOS because vcn sits low
xmb4   vcn    vcn    rcn    vss  sg13_lv_nmos  w=8u      l=4u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ half the density of xm9, sinks 15 mV into saturation
xmb5   rcn    vcn    vss    vss  sg13_lv_nmos  w=0.5u    l=3u     ng=1  ad=0.15p   as=0.15p   pd=1.6u  ps=1.6u   $ triode, keeps the sinks just in saturation
xms4   vcn    en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ off: vcn at vss

* PMOS cascode gate vcp
xmb6   vcp    nl     vss    vss  sg13_lv_nmos  w=8u      l=8u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ 1 uA from nl
xmb7   vcp    vcp    rcp    vdd  sg13_lv_pmos  w=4u      l=1u     ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ four times the density of xm7
xmb8   rcp    vcp    vdd    vdd  sg13_lv_pmos  w=0.5u    l=2.1u   ng=1  ad=0.15p   as=0.15p   pd=1.6u  ps=1.6u   $ triode, splits the fold's headroom between xm5 and the top output's xm7

* tail cascode gate vct
xmb9   psw9   pbias  vdd    vdd  sg13_lv_pmos  w=2u      l=2u     ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u   $ pbias unit copy, 1 uA
xms5   vct    en_on  psw9   vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ enable, an NMOS because vct sits low
xmb10  vct    vct    rct    vss  sg13_lv_nmos  w=16u     l=2u     ng=2  ad=4.8p    as=4.8p    pd=32.6u ps=32.6u  $ half of xm1c at half its current
xmb11  rct    vct    vss    vss  sg13_lv_nmos  w=3u      l=3u     ng=1  ad=0.9p    as=0.9p    pd=6.6u  ps=6.6u   $ triode, holds xm1c 40 mV into saturation at ff, 125 C
xms6   vct    en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ off: vct at vss

* ======================================================================
* Signal path
* ======================================================================

* input pair and tail
* The tail is cascoded from its own gate bias, because the kit's NMOS
* output resistance barely grows with length. A plain tail lets its
* current, and with it the pair's gm and every offset that the fold and
* the sinks add, move by up to 24% over the input range.
xm1    td     nl     vss    vss  sg13_lv_nmos  w=16u     l=8u     ng=2  ad=4.8p    as=4.8p    pd=32.6u ps=32.6u  $ 1.9 uA, same density as the nl diode
xm1c   tail   vct    td     vss  sg13_lv_nmos  w=32u     l=2u     ng=4  ad=9.6p    as=9.6p    pd=64.6u ps=64.6u  $ weak inversion, low saturation voltage
xm2    fl     inp    tail   vss  sg13_lv_nmos  w=8u      l=0.5u   ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ weak inversion, low Vgs for tail headroom
xm3    fr     inn    tail   vss  sg13_lv_nmos  w=8u      l=0.5u   ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ weak inversion, low Vgs for tail headroom

* PMOS mirror on the folding nodes
* The mirror sits on the PMOS side because the NMOS threshold at ff and
* 125 C is too low to keep a cascoded NMOS mirror saturated. The output
* branches carry half of the folding current. A smaller share buys gain
* but lowers the folding pole toward the top loop's crossover.
xm4    fl     mir    vdd    vdd  sg13_lv_pmos  w=0.6u    l=1.2u   ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ 2 uA, dense so that its gate leaves room for xm6
xm5    fr     mir    vdd    vdd  sg13_lv_pmos  w=0.6u    l=1.2u   ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ 2 uA, matches xm4
xm6    mir    vcp    fl     vdd  sg13_lv_pmos  w=16u     l=1u     ng=1  ad=4.8p    as=4.8p    pd=32.6u ps=32.6u  $ 1 uA, weak inversion for the least saturation voltage
xm7    out    vcp    fr     vdd  sg13_lv_pmos  w=16u     l=1u     ng=1  ad=4.8p    as=4.8p    pd=32.6u ps=32.6u  $ 1 uA, matches xm6

* NMOS cascoded sinks
xm8    mir    vcn    snl    vss  sg13_lv_nmos  w=4u      l=4u     ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ 1 uA, long for output resistance
xm9    out    vcn    snr    vss  sg13_lv_nmos  w=4u      l=4u     ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ 1 uA, long for output resistance
xm10   snl    nl     vss    vss  sg13_lv_nmos  w=8u      l=8u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as the nl diode, 1 uA for a high folding pole
xm11   snr    nl     vss    vss  sg13_lv_nmos  w=8u      l=8u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as the nl diode, 1 uA for a high folding pole

.ends ota
