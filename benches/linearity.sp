V-to-I and ring linearity between the references
* ----------------------------------------------------------------------
* linearity.sp    V-to-I and ring frequency over the input range
* ----------------------------------------------------------------------

.include cells/vtoi.sp

* The ring frequency moves by up to 1% with the default tolerance, which
* reads as 1 C of nonlinearity; a tighter one holds it.
.option reltol=1e-4

* ======================================================================
* Supply, bias and inputs
* ======================================================================

vsupply  vdd  0  {vdd}
ven      en   0  {vdd}
xbias    vdd  0  en  pbias  nbias  bias

vinp     inp_src  0  0.540
vinn     inn_src  0  0.500
rinp     inp_src  inp  1k
rinn     inn_src  inn  1k

* The ring restarts from ring_on while the converter holds its operating point
vring_on ring_on_src  0  pwl(0 0 10n 0 10.1n {vdd})
rring_on ring_on_src  ring_on  1k

* ======================================================================
* Converter and ring
* ======================================================================

xvtoi    vdd  0  en  pbias  nbias  inp  inn  ictl  vtoi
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

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1
save v(ph0) v(vdd)

* Each input gets its own run. The frequency is taken over the whole
* periods of ph0 between 0.12 us and the end of the run, and a missing
* edge stops the run.
let inputs_mv = vector(5) * 8 + 40
let frequency = vector(5)
let k = 0
while k < 5
  let vinp_value = 0.500 + inputs_mv[k] * 1e-3
  alter vinp dc = vinp_value
  tran 0.1n 0.4u 0 0.1n
  let threshold = v(vdd)[0] / 2
  let t_first  = -1
  let t_second = -1
  let t_last   = -1
  meas tran t_first  when v(ph0)=$&threshold rise=1    td=0.12u
  meas tran t_second when v(ph0)=$&threshold rise=2    td=0.12u
  meas tran t_last   when v(ph0)=$&threshold rise=last td=0.12u
  * A crossing can be interpolated up to a step before td, so only the
  * sentinel marks a missing edge.
  if t_first < 0
    echo "linearity: ph0 has no edge after 0.12 us"
    quit 1
  end
  if t_second <= t_first
    echo "linearity: ph0 has a single edge after 0.12 us"
    quit 1
  end
  let periods = floor((t_last - t_first) / (t_second - t_first) + 0.5)
  if periods < 10
    echo "linearity: fewer than 10 periods of ph0 after 0.12 us"
    quit 1
  end
  let frequency[k] = periods / (t_last - t_first)
  let k = k + 1
end

* Line through the two reference points; deviations are read back as
* input voltage, then as temperature through the pair's 0.194 mV per C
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
let f40_mhz = frequency[0] / 1e6
let f72_mhz = frequency[4] / 1e6
echo "f40_mhz = $&f40_mhz"
echo "f72_mhz = $&f72_mhz"
echo "inl_c = $&inl_c"
.endc

.end
