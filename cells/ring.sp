* ----------------------------------------------------------------------
* ring.sp    five-stage current-starved differential ring
* ----------------------------------------------------------------------

* ======================================================================
* Stage
* ======================================================================

* The source and sink idle in triode between edges, which bent the ring's
* frequency by 1.7 C between the references at tt with 0.5 um channels.
* At 1.2 um the ring without wiring bent within 0.2 C at tt and ss_cold
* and near 1.4 C at ff_hot. Drawn, with the source and sink raised for its
* wiring, it bends 0.18 C at tt, 2.34 C at ss_cold and 1.07 C at ff_hot
* (ring_check on the extracted ring, the layout key set for ring).
*
* stop high pulls out_a low and run low pulls out_b high. The latch is cut
* from the stage rails while stopped, because in the one stage whose inputs
* contradict its held outputs it would join both force devices through vp
* and vn and draw about 34 uA.
.subckt ring_stage vdd vss in_a in_b out_a out_b ictl nbias stop run
xmsp   vp     ictl   vdd    vdd  sg13_lv_pmos  w=4.72u  l=1.2u   ng=1  ad=1.416p  as=1.416p  pd=10.04u ps=10.04u  $ source, 1.18 x ictl for about 10 fF of wiring a node, long channel straightens f(ictl)
xmsn   vn     nbias  vss    vss  sg13_lv_nmos  w=2.36u  l=1.2u   ng=1  ad=0.708p  as=0.708p  pd=5.32u ps=5.32u  $ sink, 1.18 x ictl, matches the source
xmap   out_a  in_a   vp     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.36p   as=0.36p   pd=3u    ps=3u     $ switch, four times the latch
xman   out_a  in_a   vn     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ switch, four times the latch
xmbp   out_b  in_b   vp     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.36p   as=0.36p   pd=3u    ps=3u     $ switch, four times the latch
xmbn   out_b  in_b   vn     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ switch, four times the latch
xmlap  out_a  out_b  lp     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ latch, a quarter of the switch
xmlan  out_a  out_b  ln     vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.045p  as=0.045p  pd=0.9u  ps=0.9u   $ latch, a quarter of the switch
xmlbp  out_b  out_a  lp     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ latch, a quarter of the switch
xmlbn  out_b  out_a  ln     vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.045p  as=0.045p  pd=0.9u  ps=0.9u   $ latch, a quarter of the switch
xmlsp  lp     stop   vp     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.18p   as=0.18p   pd=1.8u  ps=1.8u   $ latch off when stopped, twice the latch
xmlsn  ln     run    vn     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ latch off when stopped, twice the latch
xmfa   out_a  stop   vss    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ stop low, beats the starved stage
xmfb   out_b  run    vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ stop high, beats the starved stage
.ends ring_stage

* ======================================================================
* Phase buffer and clock load
* ======================================================================

.subckt ring_buffer vdd vss in out
xm1n   mid    in     vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.045p  as=0.045p  pd=0.9u  ps=0.9u   $ minimum, light load on the ring node
xm1p   mid    in     vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ minimum, light load on the ring node
xm2n   out    mid    vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.15p   as=0.15p   pd=1.6u  ps=1.6u   $ drives wire, sampler and clock gate
xm2p   out    mid    vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ drives wire, sampler and clock gate
.ends ring_buffer

.subckt ring_load vdd vss in
xmn    out    in     vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.15p   as=0.15p   pd=1.6u  ps=1.6u   $ copy of the counter clock input
xmp    out    in     vdd    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ copy of the counter clock input
.ends ring_load

* ======================================================================
* Ring
* ======================================================================

.subckt ring vdd vss en ring_on ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9

* enable driver
xmen1a  stop   en       nstack vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ stack of two, twice minimum
xmen1b  nstack ring_on  vss    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ stack of two, twice minimum
xmen1c  stop   en       vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ minimum, one small gate on the logic
xmen1d  stop   ring_on  vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ minimum, one small gate on the logic
xmen2n  run    stop     vss    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.045p  as=0.045p  pd=0.9u  ps=0.9u   $ drives five force gates
xmen2p  run    stop     vdd    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.09p   as=0.09p   pd=1.2u  ps=1.2u   $ drives five force gates

* bias
xmdi    ictl   ictl     vdd    vdd  sg13_lv_pmos  w=4u     l=1.2u   ng=1  ad=1.2p    as=1.2p    pd=8.6u  ps=8.6u   $ input diode, same l as the sources
xmcp    nbias  ictl     vdd    vdd  sg13_lv_pmos  w=1u     l=1.2u   ng=1  ad=0.3p    as=0.3p    pd=2.6u  ps=2.6u   $ 0.25 of ictl into the nmos diode
xmnd    nbias  nbias    vss    vss  sg13_lv_nmos  w=0.5u   l=1.2u   ng=1  ad=0.15p   as=0.15p   pd=1.6u  ps=1.6u   $ nmos diode, same l as the sinks

* Five inverting stages close the loop without a crossing. Stopped, every
* stage output sits in the state of a stopped ring, which stage 1 alone
* contradicts, so the first edge after a restart leaves from stage 1. The
* even stages are placed with their pair swapped, so they stop high.
xstage1  vdd vss a5 b5 a1 b1 ictl nbias stop run  ring_stage
xstage2  vdd vss b1 a1 b2 a2 ictl nbias stop run  ring_stage
xstage3  vdd vss a2 b2 a3 b3 ictl nbias stop run  ring_stage
xstage4  vdd vss b3 a3 b4 a4 ictl nbias stop run  ring_stage
xstage5  vdd vss a4 b4 a5 b5 ictl nbias stop run  ring_stage

* phase buffers
* Rising edges walk a1 b2 a3 b4 a5 b1 a2 b3 a4 b5, one step apart.
xbuffer0  vdd vss a1 ph0  ring_buffer
xbuffer1  vdd vss b2 ph1  ring_buffer
xbuffer2  vdd vss a3 ph2  ring_buffer
xbuffer3  vdd vss b4 ph3  ring_buffer
xbuffer4  vdd vss a5 ph4  ring_buffer
xbuffer5  vdd vss b1 ph5  ring_buffer
xbuffer6  vdd vss a2 ph6  ring_buffer
xbuffer7  vdd vss b3 ph7  ring_buffer
xbuffer8  vdd vss a4 ph8  ring_buffer
xbuffer9  vdd vss b5 ph9  ring_buffer

* dummy clock loads
* ph0 and ph5 also clock the counter; the other phases carry the same gate.
xload1  vdd vss ph1  ring_load
xload2  vdd vss ph2  ring_load
xload3  vdd vss ph3  ring_load
xload4  vdd vss ph4  ring_load
xload6  vdd vss ph6  ring_load
xload7  vdd vss ph7  ring_load
xload8  vdd vss ph8  ring_load
xload9  vdd vss ph9  ring_load

.ends ring
