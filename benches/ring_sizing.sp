ring sizing: ring on the mid-range current with wire estimates on its nodes

* ----------------------------------------------------------------------
* ring_sizing.sp    ring frequency against estimated node wiring
* ----------------------------------------------------------------------

* ======================================================================
* Supply, current and controls
* ======================================================================

* 8.14 uA is the V-to-I output at 56 mV, midway between the references,
* at tt and 27 C. The estimates are the means over the ten nodes of the
* drawn ring (signoff extract signoff/core.toml ring): 9.00 fF to ground,
* to static nets and to the other ring nodes, and 0.91 fF between the two
* outputs of a stage. The first cut was sized on 2 fF and 1 fF.
.param cground   = 9.00f
.param ccoupling = 0.91f
vsupply  vdd      0  {vdd}
ven      en       0  {vdd}
iictl    ictl     0  8.14u
cw_ictl  ictl     0  15f                              $ wire estimate, V-to-I to ring

vring_on ring_on  0  pwl(0 0 10n 0 10.1n {vdd})

xring    vdd  0  en  ring_on  ictl  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9  ring

* counter clock inputs on ph0 and ph5
xmcn0    ck0  ph0  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmcp0    ck0  ph0  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xmcn5    ck5  ph5  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmcp5    ck5  ph5  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u

* ======================================================================
* Wire estimates
* ======================================================================

* A top-level node named after a node inside the ring (xring.a1) is the
* same node once ngspice flattens the ring, so the estimates sit here and
* never in cells/ring.sp. Each stage's two outputs also carry ccoupling
* between them, which counts twice because they switch apart.
cw_a1  xring.a1  0         {cground}
cw_a2  xring.a2  0         {cground}
cw_a3  xring.a3  0         {cground}
cw_a4  xring.a4  0         {cground}
cw_a5  xring.a5  0         {cground}
cw_b1  xring.b1  0         {cground}
cw_b2  xring.b2  0         {cground}
cw_b3  xring.b3  0         {cground}
cw_b4  xring.b4  0         {cground}
cw_b5  xring.b5  0         {cground}
cc_1   xring.a1  xring.b1  {ccoupling}
cc_2   xring.a2  xring.b2  {ccoupling}
cc_3   xring.a3  xring.b3  {ccoupling}
cc_4   xring.a4  xring.b4  {ccoupling}
cc_5   xring.a5  xring.b5  {ccoupling}

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1
save v(ph0) v(vdd)
tran 0.1n 1u 0 0.1n

* phase advance of ph0 from 0.1 to 0.85 us, two rises left after it
let threshold = v(vdd)[0] / 2
let t_start = 0.1e-6
let t_end = 0.85e-6
source $ROOT/benches/ring_phase.ctl
let ring_mhz = periods / (t_end - t_start) / 1e6
echo "ring_mhz = $&ring_mhz"
.endc

.end
