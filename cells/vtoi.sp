* ----------------------------------------------------------------------
* vtoi.sp    two-loop V-to-I converter with cascoded output
* ----------------------------------------------------------------------

.subckt vtoi vdd vss en pbias nbias inp inn iout

* ======================================================================
* Enable driver
* ======================================================================

xmd1n  en_b   en     vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ minimum, one gate load for the logic
xmd1p  en_b   en     vdd    vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ 2x NMOS for balanced edges
xmd2n  en_on  en_b   vss    vss  sg13_lv_nmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ 2x minimum, drives both OTA drivers
xmd2p  en_on  en_b   vdd    vdd  sg13_lv_pmos  w=1.2u    l=0.13u  ng=1  ad=0.36p   as=0.36p   pd=3u    ps=3u     $ 2x NMOS for balanced edges

* ======================================================================
* Forcing loops
* ======================================================================

* top loop holds the resistor top at inp
xotop  vdd  vss  en_on  pbias  nbias  top  inp  gtop  ota
xmtop  top    gtop   vdd    vdd  sg13_lv_pmos  w=3u      l=4u     ng=1  ad=0.9p    as=0.9p    pd=6.6u  ps=6.6u   $ forces 0.93 V with its gate above the OTA's floor at ff, 125 C, 1.08 V
xctop  gtop   vdd                cap_cmim      w=9u      l=9u                                                    $ 120 fF, top crossover 5 to 9 MHz

* resistor and bottom node
xr     top    bot    vss         rppd          w=1u      l=106u                                                  $ 27.5 kohm, 2 uA at 55 mV
xcbot  bot    vss                cap_cmim      w=48u     l=48u                                                   $ 3.4 pF, damps the common mode of the two loops

* bottom loop holds the resistor bottom at inn
* The OTA drives a PMOS into a degenerated diode that mirrors to the sink,
* so that its output works in the same range as the top OTA's. Driving the
* sink gate directly would put the OTA output below its floor at ff, 125 C.
xobot  vdd  vss  en_on  pbias  nbias  inn  bot  gdrv  ota
xcbg   gdrv   vdd                cap_cmim      w=31u     l=31u                                                   $ 1.4 pF, bottom crossover near 1 MHz
xmdrv  gbot   gdrv   vdd    vdd  sg13_lv_pmos  w=0.75u   l=4u     ng=1  ad=0.225p  as=0.225p  pd=2.1u  ps=2.1u   $ its gate in the OTA output range at 1 uA
xmdio  gbot   gbot   sdio   vss  sg13_lv_nmos  w=4u      l=1u     ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ half of the sink, 1 uA
xrdio1 sdio   rdio   vss         rppd          w=2u      l=106u                                                  $ twice the sink resistor, first half
xrdio2 rdio   vss    vss         rppd          w=2u      l=106u                                                  $ twice the sink resistor, second half
xmsc   bot    vcs    sd     vss  sg13_lv_nmos  w=32u     l=2u     ng=2  ad=9.6p    as=9.6p    pd=64.6u ps=64.6u  $ sink cascode, wide and long for a steady sink drain
xms    sd     gbot   ss     vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ sink, 1/8 unit density for a low saturation voltage
xrs    ss     vss    vss         rppd          w=2u      l=106u                                                  $ half the main resistor, output ratio set by rppd matching

* ======================================================================
* Output copy
* ======================================================================

* Four legs like the sink share one drain node. A small amplifier drives
* their cascode gate so that this node follows the sink drain, because
* the NMOS output resistance alone lets the copy ratio move by 0.5% over
* the ring's input voltage range.
xmoc1  iout   vco    od     vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xmsc
xmo1   od     gbot   os1    vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xms
xro1   os1    vss    vss         rppd          w=2u      l=106u                                                  $ as xrs
xmoc2  iout   vco    od     vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xmsc
xmo2   od     gbot   os2    vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xms
xro2   os2    vss    vss         rppd          w=2u      l=106u                                                  $ as xrs
xmoc3  iout   vco    od     vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xmsc
xmo3   od     gbot   os3    vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xms
xro3   os3    vss    vss         rppd          w=2u      l=106u                                                  $ as xrs
xmoc4  iout   vco    od     vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xmsc
xmo4   od     gbot   os4    vss  sg13_lv_nmos  w=8u      l=1u     ng=1  ad=2.4p    as=2.4p    pd=16.6u ps=16.6u  $ as xms
xro4   os4    vss    vss         rppd          w=2u      l=106u                                                  $ as xrs

* drain regulation amplifier
xmas   tsw    en_b   vdd    vdd  sg13_lv_pmos  w=1u      l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ enable, at the supply end
xmat   ta     pbias  tsw    vdd  sg13_lv_pmos  w=2u      l=4u     ng=1  ad=0.6p    as=0.6p    pd=4.6u  ps=4.6u   $ half a pbias unit, 0.5 uA tail
xma1   vco    od     ta     vdd  sg13_lv_pmos  w=4u      l=1u     ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ PMOS pair for inputs near 0.15 V
xma2   ma     sd     ta     vdd  sg13_lv_pmos  w=4u      l=1u     ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ matches xma1
xma3   ma     ma     vss    vss  sg13_lv_nmos  w=1u      l=4u     ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ long mirror for gain
xma4   vco    ma     vss    vss  sg13_lv_nmos  w=1u      l=4u     ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ matches xma3

* ======================================================================
* Cascode bias and power-down
* ======================================================================

* The cascode gate is set from a copy of the sink current, through a dense
* diode on a copy of the sink's source drop. The sink drain then sits about
* one saturation voltage above its source at every corner, which keeps the
* cascode saturated down to a bottom node of 0.40 V at ff, 125 C. The sink
* must not sit in its knee at -40 C, because the sink drain moves by a few
* millivolts between the two modes and the copy ratio would follow it.
xmcp   vcs    gdrv   vdd    vdd  sg13_lv_pmos  w=0.75u   l=8u     ng=1  ad=0.225p  as=0.225p  pd=2.1u  ps=2.1u   $ xmdrv at twice its length, a quarter of the sink current
xmb2   vcs    vcs    rcs    vss  sg13_lv_nmos  w=2.1u    l=8u     ng=1  ad=0.63p   as=0.63p   pd=4.8u  ps=4.8u   $ 15 times the density of xmsc, sets the sink drain
xrc1   rcs    rc     vss         rppd          w=1u      l=106u                                                  $ four times the sink resistor, first half
xrc2   rc     vss    vss         rppd          w=1u      l=106u                                                  $ four times the sink resistor, second half

* off state
xms2   vcs    en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ sink cascode off
xms3   gbot   en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ sink and output off
xms4   gtop   en_on  vdd    vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ top source off
xms5   gdrv   en_on  vdd    vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ sink driver off
xms6   vco    en_b   vss    vss  sg13_lv_nmos  w=0.3u    l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ output cascodes off

.ends vtoi
