V-to-I offset between modes and forcing over the input range
* ----------------------------------------------------------------------
* vtoi.sp    V-to-I operating points in both modes and range ends
* ----------------------------------------------------------------------

.include cells/vtoi.sp

* ======================================================================
* Supply and bias
* ======================================================================

vsupply  vdd      0    {vdd}
ven      en_src   0    {vdd}
ren      en_src   en   1k
xbias    vdd  0  en  pbias  nbias  bias

* ======================================================================
* Pair in a static configuration
* ======================================================================

* Unit 0 forms the single device on force_a, the sense path tracks and
* the chop stays straight.
vsel0    sel0_src  0  {vdd}
vsel1    sel1_src  0  0
vsel2    sel2_src  0  0
vsel3    sel3_src  0  0
vsel4    sel4_src  0  0
vsel5    sel5_src  0  0
vsel6    sel6_src  0  0
vsel7    sel7_src  0  0
vsel8    sel8_src  0  0
vhold    hold_src  0  0
vchop    chop_src  0  0
rsel0    sel0_src  sel0  1k
rsel1    sel1_src  sel1  1k
rsel2    sel2_src  sel2  1k
rsel3    sel3_src  sel3  1k
rsel4    sel4_src  sel4  1k
rsel5    sel5_src  sel5  1k
rsel6    sel6_src  sel6  1k
rsel7    sel7_src  sel7  1k
rsel8    sel8_src  sel8  1k
rhold    hold_src  hold  1k
rchop    chop_src  chop  1k

xpair    vdd  0  pbias  nbias  sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8
+        hold  chop  sense_a  sense_b  pair

* ======================================================================
* References and input switch
* ======================================================================

* ref_cm as in the whole-macro benches; ref_lo rides on it and is moved by
* the measurement
vcm      cm_src    0       0.500
vlo      lo_src    cm_src  0.040
vhi      hi_src    0  0.572
rcm      cm_src    ref_cm  100
rlo      lo_src    ref_lo  100
rhi      hi_src    ref_hi  100

vs_lo    s_lo_src    0  0
vs_hi    s_hi_src    0  0
vs_pair  s_pair_src  0  {vdd}
rs_lo    s_lo_src    s_lo    1k
rs_hi    s_hi_src    s_hi    1k
rs_pair  s_pair_src  s_pair  1k

xswitch  vdd  0  s_lo  s_hi  s_pair  ref_lo  ref_hi  ref_cm  sense_a  sense_b  inp  inn
+        input_switch

* ======================================================================
* Converter and load
* ======================================================================

xvtoi    vdd  0  en  pbias  nbias  inp  inn  iout  vtoi

* the stopped ring's input, with an ammeter
vring_on ring_on  0     0
vmeter   ictl     iout  0
xring    vdd  0  en  ring_on  ictl  ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9  ring

* die temperature as a node
btemp    tdie  0  v=temper

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1

* Results live in the constant plot, so they outlast each operating point
let supply            = 0
let ref_cm_v          = 0
let slope_mv_per_c    = 0
let dvbe_mv           = 0
let pair_high_v       = 0
let pair_low_v        = 0
let iout_pair_ua      = 0
let iout_ref_ua       = 0
let gain_ua_per_mv    = 0
let mode_change_mv    = 0
let mode_change_c     = 0
let level             = 0
let offset            = 0
let sweep_start       = 0
let sweep_stop        = 0
let sweep_step        = 0
let top_error_low_mv  = 0
let top_error_high_mv = 0
let bottom_error_low_mv    = 0
let bottom_error_high_mv   = 0
let top_error_change_mv    = 0
let bottom_error_change_mv = 0
let cascode_margin_mv      = 0

* ΔVbe mode
op
let supply[0]   = v(vdd)
let ref_cm_v[0] = v(ref_cm)

* Slope of the pair's ΔVbe at the run's temperature, from a parabola
* through 42.3, 55.1 and 74.3 mV at -40, 27 and 125 C
let slope_mv_per_c[0] = 0.19104478 + 2.95369e-5 * (2 * v(tdie) + 13)

let dvbe_mv[0]      = (v(sense_a) - v(sense_b)) * 1e3
let pair_high_v[0]  = v(sense_a)
let pair_low_v[0]   = v(sense_b)
let iout_pair_ua[0] = i(vmeter) * 1e6
if dvbe_mv < 20
  echo "vtoi: the pair gives no ΔVbe"
  quit 1
end
if dvbe_mv > 100
  echo "vtoi: the pair gives no ΔVbe"
  quit 1
end

* Low-reference mode at the pair's own ΔVbe, then 1 mV above it for the
* converter's gain. A failed operating point leaves the last plot in place,
* so each one is checked against the input it was given.
alter vs_pair dc = 0
alter vs_lo   dc = $&supply
let offset[0]   = dvbe_mv * 1e-3
let level[0]    = ref_cm_v + offset
alter vlo dc = $&offset
op
if abs(v(inp) - level) > 1e-3
  echo "vtoi: an operating point failed"
  quit 1
end
let iout_ref_ua[0] = i(vmeter) * 1e6
let level[0]  = level + 1e-3
let offset[0] = offset + 1e-3
alter vlo dc = $&offset
op
if abs(v(inp) - level) > 1e-3
  echo "vtoi: an operating point failed"
  quit 1
end
let gain_ua_per_mv[0] = i(vmeter) * 1e6 - iout_ref_ua
if gain_ua_per_mv < 0.01
  echo "vtoi: the output current does not follow the input"
  quit 1
end

* A positive change reads the ΔVbe count warmer than the references would
let mode_change_mv[0] = (iout_pair_ua - iout_ref_ua) / gain_ua_per_mv
let mode_change_c[0]  = mode_change_mv / slope_mv_per_c

* Forcing at the ends of the input range, 0.55 and 0.93 V on the positive
* input with the pair's ΔVbe between the inputs, then the sink cascode
* margin with the negative input at 0.40 V. Each is walked from 0.55 V by a
* DC sweep, so every point starts from the one before; a lone operating
* point at 0.40 V after one at 0.93 V failed on some mismatch samples.
let offset[0] = dvbe_mv * 1e-3
alter vlo dc = $&offset
let sweep_start[0] = 0.55 - offset
let sweep_stop[0]  = 0.93 - offset
let sweep_step[0]  = (sweep_stop - sweep_start) / 19
* half a step past the end, so rounding keeps the last point
let sweep_stop[0]  = sweep_stop + sweep_step / 2
save all @n.xvtoi.xmsc.nsg13_lv_nmos[vds] @n.xvtoi.xmsc.nsg13_lv_nmos[vdss]
dc vcm $&sweep_start $&sweep_stop $&sweep_step
let last = length(v(inp)) - 1
if abs(v(inp)[0] - 0.55) > 1e-3
  echo "vtoi: the sweep did not start at 0.55 V"
  quit 1
end
if abs(v(inp)[last] - 0.93) > 1e-3
  echo "vtoi: the sweep did not reach 0.93 V"
  quit 1
end
let top_error_low_mv[0]     = (v(xvtoi.top)[0] - v(inp)[0]) * 1e3
let bottom_error_low_mv[0]  = (v(xvtoi.bot)[0] - v(inn)[0]) * 1e3
let top_error_high_mv[0]    = (v(xvtoi.top)[last] - v(inp)[last]) * 1e3
let bottom_error_high_mv[0] = (v(xvtoi.bot)[last] - v(inn)[last]) * 1e3
let top_error_change_mv[0]    = top_error_high_mv - top_error_low_mv
let bottom_error_change_mv[0] = bottom_error_high_mv - bottom_error_low_mv

let sweep_stop[0] = 0.40
let sweep_step[0] = (sweep_stop - sweep_start) / 10
let sweep_stop[0] = sweep_stop + sweep_step / 2
dc vcm $&sweep_start $&sweep_stop $&sweep_step
let last = length(v(inn)) - 1
if abs(v(inn)[last] - 0.40) > 1e-3
  echo "vtoi: the sweep did not reach 0.40 V"
  quit 1
end
let cascode_margin_mv[0] = (@n.xvtoi.xmsc.nsg13_lv_nmos[vds][last] - @n.xvtoi.xmsc.nsg13_lv_nmos[vdss][last]) * 1e3

echo "dvbe_mv = $&dvbe_mv"
echo "pair_high_v = $&pair_high_v"
echo "pair_low_v = $&pair_low_v"
echo "iout_pair_ua = $&iout_pair_ua"
echo "iout_ref_ua = $&iout_ref_ua"
echo "gain_ua_per_mv = $&gain_ua_per_mv"
echo "mode_change_mv = $&mode_change_mv"
echo "mode_change_c = $&mode_change_c"
echo "top_error_low_mv = $&top_error_low_mv"
echo "top_error_high_mv = $&top_error_high_mv"
echo "top_error_change_mv = $&top_error_change_mv"
echo "bottom_error_low_mv = $&bottom_error_low_mv"
echo "bottom_error_high_mv = $&bottom_error_high_mv"
echo "bottom_error_change_mv = $&bottom_error_change_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc

.end
