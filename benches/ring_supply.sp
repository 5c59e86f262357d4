V-to-I and ring at both supply ends: bend at the 27 C input and span
* ----------------------------------------------------------------------
* ring_supply.sp    V-to-I and ring bend and span at 1.08 and 1.32 V
* ----------------------------------------------------------------------

.include cells/vtoi.sp

* The ring frequency moves by up to 1% with the default tolerance
.option reltol=1e-4

* ======================================================================
* Supply, bias and inputs
* ======================================================================

* The bench applies both ends of the supply range itself, and every level
* follows the supply of the run.
.param vbench = 1.08
.param vin    = 0.540

vsupply  vdd  0  {vbench}
ven      en   0  {vbench}
xbias    vdd  0  en  pbias  nbias  bias

vinp     inp_src  0  {vin}
vinn     inn_src  0  0.500
rinp     inp_src  inp  1k
rinn     inn_src  inn  1k

vring_on ring_on_src  0  pwl(0 0 10n 0 10.1n {vbench})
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
save v(ph0)

* Inputs 40.0, 55.1 (the pair's ΔVbe at 27 C) and 72.0 mV, at each supply.
* The frequency is taken over the whole periods of ph0 from 0.1 us to the
* end of the run, and a missing edge stops the run.
let supplies  = vector(2) * 0.24 + 1.08
let inputs_mv = vector(3)
let inputs_mv[0] = 40.0
let inputs_mv[1] = 55.1
let inputs_mv[2] = 72.0
let frequency = vector(6)
let j = 0
while j < 2
  let supply = supplies[j]
  alterparam vbench = $&supply
  let k = 0
  while k < 3
    let vin_value = 0.500 + inputs_mv[k] * 1e-3
    alterparam vin = $&vin_value
    reset
    tran 0.1n 0.3u 0 0.1n
    let threshold = supply / 2
    let t_first  = -1
    let t_second = -1
    let t_last   = -1
    meas tran t_first  when v(ph0)=$&threshold rise=1    td=0.1u
    meas tran t_second when v(ph0)=$&threshold rise=2    td=0.1u
    meas tran t_last   when v(ph0)=$&threshold rise=last td=0.1u
    * A crossing can be interpolated up to a step before td, so only the
    * sentinel marks a missing edge.
    if t_first < 0
      echo "ring_supply: ph0 has no edge after 0.1 us"
      quit 1
    end
    if t_second <= t_first
      echo "ring_supply: ph0 has a single edge after 0.1 us"
      quit 1
    end
    let periods = floor((t_last - t_first) / (t_second - t_first) + 0.5)
    if periods < 8
      echo "ring_supply: fewer than 8 periods of ph0 after 0.1 us"
      quit 1
    end
    let frequency[3 * j + k] = periods / (t_last - t_first)
    let k = k + 1
  end
  let j = j + 1
end

* Deviation of the 55.1 mV point from the line through the references, read
* back as input voltage and then as temperature through the pair's 0.194 mV
* per C. The span is N2 - N1 of a conversion: ten steps a period over 32
* cycles of 16 MHz.
let deviation_c = vector(2)
let span_steps  = vector(2)
let j = 0
while j < 2
  let f40 = frequency[3 * j]
  let f55 = frequency[3 * j + 1]
  let f72 = frequency[3 * j + 2]
  let slope = (f72 - f40) / (inputs_mv[2] - inputs_mv[0])
  let deviation_c[j] = (f55 - f40 - slope * (inputs_mv[1] - inputs_mv[0])) / slope / 0.194
  let span_steps[j]  = (f72 - f40) * 10 * 32 / 16e6
  let j = j + 1
end
let bend_low_c      = deviation_c[0]
let bend_high_c     = deviation_c[1]
let bend_change_c   = deviation_c[1] - deviation_c[0]
let span_low_steps  = span_steps[0]
let span_high_steps = span_steps[1]
let span_min_steps  = span_low_steps
if span_high_steps < span_low_steps
  let span_min_steps = span_high_steps
end
let f40_low_mhz  = frequency[0] / 1e6
let f72_low_mhz  = frequency[2] / 1e6
let f40_high_mhz = frequency[3] / 1e6
let f72_high_mhz = frequency[5] / 1e6
echo "f40_low_mhz = $&f40_low_mhz"
echo "f72_low_mhz = $&f72_low_mhz"
echo "f40_high_mhz = $&f40_high_mhz"
echo "f72_high_mhz = $&f72_high_mhz"
echo "bend_low_c = $&bend_low_c"
echo "bend_high_c = $&bend_high_c"
echo "bend_change_c = $&bend_change_c"
echo "span_low_steps = $&span_low_steps"
echo "span_high_steps = $&span_high_steps"
echo "span_min_steps = $&span_min_steps"
.endc

.end
