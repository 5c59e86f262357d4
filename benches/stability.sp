V-to-I loop stability and common-mode settling
* ----------------------------------------------------------------------
* stability.sp    V-to-I loop gains and common-mode step
* ----------------------------------------------------------------------

.include cells/vtoi.sp

* ======================================================================
* Supply, bias and inputs
* ======================================================================

vsupply  vdd  0  {vdd}
ven      en   0  {vdd}
xbias    vdd  0  en  pbias  nbias  bias

* A 55 mV input on the reference common mode, stepped up by 50 mV at 2 us
vinp     inp_src  0  pwl(0 0.555 2u 0.555 2.005u 0.605)
vinn     inn_src  0  pwl(0 0.500 2u 0.500 2.005u 0.550)
rinp     inp_src  inp  1k
rinn     inn_src  inn  1k

* ======================================================================
* Converter and load
* ======================================================================

xdut     vdd  0  en  pbias  nbias  inp  inn  iout  vtoi

* the stopped ring's input, with an ammeter
vring_on ring_on  0     0
vmeter   ictl     iout  0
xring    vdd  0  en  ring_on  ictl  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9  ring

* ======================================================================
* Loop injections
* ======================================================================

* Each loop is cut at its own OTA. The OTA's feedback node and its output
* are forced in turn through 1 F, which leaves the bias point untouched,
* and the loop gain is the product of the two transfers. Idle injections
* stay at 1 aF so that they load nothing.
vforce_top   force_top   0  dc 0 ac 1
vforce_gtop  force_gtop  0  dc 0 ac 1
vforce_bot   force_bot   0  dc 0 ac 1
vforce_gdrv  force_gdrv  0  dc 0 ac 1
cforce_top   force_top   xdut.top   1e-18
cforce_gtop  force_gtop  xdut.gtop  1e-18
cforce_bot   force_bot   xdut.bot   1e-18
cforce_gdrv  force_gdrv  xdut.gdrv  1e-18

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1

* four AC runs, one injection each
alter cforce_top  c=1
ac dec 20 10 1e9
alter cforce_top  c=1e-18
alter cforce_gtop c=1
ac dec 20 10 1e9
alter cforce_gtop c=1e-18
alter cforce_bot  c=1
ac dec 20 10 1e9
alter cforce_bot  c=1e-18
alter cforce_gdrv c=1
ac dec 20 10 1e9
alter cforce_gdrv c=1e-18

* loop gains, positive at low frequency
let loop_top    = -(ac1.v(xdut.gtop)/ac1.v(xdut.top)) * (ac2.v(xdut.top)/ac2.v(xdut.gtop))
let loop_bot    = -(ac3.v(xdut.gdrv)/ac3.v(xdut.bot)) * (ac4.v(xdut.bot)/ac4.v(xdut.gdrv))
let gain_top    = db(loop_top)
let gain_bot    = db(loop_bot)
let phase_top   = cph(loop_top) * 180 / pi
let phase_bot   = cph(loop_bot) * 180 / pi

* The last unity crossing counts. A failed measure keeps its old value,
* so each starts from a sentinel and a missing crossing stops the run.
let ugf_top = -1
let ugf_bot = -1
meas ac ugf_top     when gain_top=0 cross=last
meas ac ugf_bot     when gain_bot=0 cross=last
if ugf_top < 0
  echo "stability: the top loop gain never crosses unity"
  quit 1
end
if ugf_bot < 0
  echo "stability: the bottom loop gain never crosses unity"
  quit 1
end
meas ac phase_at_top find phase_top at=$&ugf_top
meas ac phase_at_bot find phase_bot at=$&ugf_bot

* Phase is folded into (-360, 0] before the margin is taken, so a loop
* past -180 degrees reads as a negative margin.
let pm_top_deg      = 180 + phase_at_top - 360 * ceil(phase_at_top / 360)
let pm_bottom_deg   = 180 + phase_at_bot - 360 * ceil(phase_at_bot / 360)
let ugf_top_mhz     = ugf_top / 1e6
let ugf_bottom_mhz  = ugf_bot / 1e6
let phase_margin_deg = pm_top_deg
if pm_bottom_deg < pm_top_deg
  let phase_margin_deg = pm_bottom_deg
end
echo "pm_top_deg = $&pm_top_deg"
echo "pm_bottom_deg = $&pm_bottom_deg"
echo "ugf_top_mhz = $&ugf_top_mhz"
echo "ugf_bottom_mhz = $&ugf_bottom_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* common-mode step
save i(vmeter)
tran 1n 5u 0 2n

* The settling time runs from the step to the last sample outside 0.1%
* of the final current, which is averaged over the last 0.5 us.
let current  = i(vmeter)
meas tran current_final avg current from=4.5u to=5u
let error    = abs(current - current_final) / current_final
meas tran error_tail max error from=4.8u to=5u
if error_tail > 1e-3
  echo "stability: the output current has not settled by the end of the run"
  quit 1
end
let t_settled = -1
meas tran t_settled when error=1e-3 cross=last
if t_settled < 2u
  echo "stability: no settling edge found after the step"
  quit 1
end
let cm_settle_ns = (t_settled - 2u) * 1e9
echo "cm_settle_ns = $&cm_settle_ns"
.endc

.end
