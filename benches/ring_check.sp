ring check: ring alone on an ideal current between the references

* ----------------------------------------------------------------------
* ring_check.sp    ring linearity, range, cost and supply current
* ----------------------------------------------------------------------

* ======================================================================
* Supply, current and controls
* ======================================================================

* 5.81 and 10.47 uA are the V-to-I outputs at the 40.0 and 72.0 mV
* references at tt, 27 C
.param iset = 5.81u
vsupply  vdd      0  {vdd}
ven      en       0  {vdd}
iictl    ictl     0  {iset}
cw_ictl  ictl     0  15f                              $ wire estimate, V-to-I to ring

vring_on ring_on  0  pwl(0 0 10n 0 10.1n {vdd})

xring    vdd  0  en  ring_on  ictl  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9  ring

* phase wires, ring to latch bank
cw_ph0  ph0  0  10f  $ wire estimate
cw_ph1  ph1  0  10f  $ wire estimate
cw_ph2  ph2  0  10f  $ wire estimate
cw_ph3  ph3  0  10f  $ wire estimate
cw_ph4  ph4  0  10f  $ wire estimate
cw_ph5  ph5  0  10f  $ wire estimate
cw_ph6  ph6  0  10f  $ wire estimate
cw_ph7  ph7  0  10f  $ wire estimate
cw_ph8  ph8  0  10f  $ wire estimate
cw_ph9  ph9  0  10f  $ wire estimate

* counter clock inputs on ph0 and ph5
xmcn0    ck0  ph0  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmcp0    ck0  ph0  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xmcn5    ck5  ph5  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmcp5    ck5  ph5  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1
save v(ph0) v(vdd) i(vsupply)

* Five currents evenly spaced over the references, one run each. The
* frequency is taken over whole periods of ph0 from 0.1 us to the end.
let currents = vector(5) * 1.165e-6 + 5.81e-6
let inputs_mv = vector(5) * 8 + 40
let frequency = vector(5)
let idd = vector(5)
let k = 0
while k < 5
  let current = currents[k]
  alterparam iset = $&current
  reset
  tran 0.1n 0.5u 0 0.1n
  rusage trantime tranpoints traniter
  let threshold = v(vdd)[0] / 2
  let t_first  = -1
  let t_second = -1
  let t_last   = -1
  meas tran t_first  when v(ph0)=$&threshold rise=1    td=0.1u
  meas tran t_second when v(ph0)=$&threshold rise=2    td=0.1u
  meas tran t_last   when v(ph0)=$&threshold rise=last td=0.1u
  * A crossing can be interpolated up to a step before td, so only the
  * sentinel marks a missing edge.
  if t_first < 0
    echo "ring_check: ph0 has no edge after 0.1 us"
    quit 1
  end
  if t_second <= t_first
    echo "ring_check: ph0 has a single edge after 0.1 us"
    quit 1
  end
  let periods = floor((t_last - t_first) / (t_second - t_first) + 0.5)
  if periods < 10
    echo "ring_check: fewer than 10 periods of ph0 after 0.1 us"
    quit 1
  end
  let frequency[k] = periods / (t_last - t_first)
  let supply = -1
  meas tran supply avg i(vsupply) from=$&t_first to=$&t_last
  if supply >= 0
    echo "ring_check: no supply current"
    quit 1
  end
  let idd[k] = -supply
  let k = k + 1
end

* Line through the end points, deviations read as input voltage and then
* as temperature through the pair's 0.194 mV per C
let slope = (frequency[4] - frequency[0]) / (inputs_mv[4] - inputs_mv[0])
let deviation_mv = (frequency - frequency[0] - slope * (inputs_mv - inputs_mv[0])) / slope
let deviation_c  = deviation_mv / 0.194
let inl_c = 0
let k = 1
while k < 4
  if abs(deviation_c[k]) > inl_c
    let inl_c = abs(deviation_c[k])
  end
  let k = k + 1
end
let bend_pct = inl_c * 0.194 / 32 * 100
let f_low_mhz  = frequency[0] / 1e6
let f_high_mhz = frequency[4] / 1e6
let f_span_mhz = f_high_mhz - f_low_mhz
let deviation_48_c = deviation_c[1]
let deviation_56_c = deviation_c[2]
let deviation_64_c = deviation_c[3]
let idd_mid_ua = idd[2] * 1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_span_mhz = $&f_span_mhz"
echo "deviation_48_c = $&deviation_48_c"
echo "deviation_56_c = $&deviation_56_c"
echo "deviation_64_c = $&deviation_64_c"
echo "inl_c = $&inl_c"
echo "bend_pct = $&bend_pct"
echo "idd_mid_ua = $&idd_mid_ua"
.endc

.end
