Pair mirror ratio and static DEM configurations
* ----------------------------------------------------------------------
* pair_mirror.sp    mirror ratio and the nine static configurations
* ----------------------------------------------------------------------

* ======================================================================
* Supplies and bias
* ======================================================================

vsupply   vdd_src   0  {vdd}
rsupply   vdd_src   vdd  10
xbias     vdd  0  vdd  pbias  nbias  bias

* ======================================================================
* Pair and its load
* ======================================================================

xpair  vdd  0  pbias  nbias  sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8
+      hold  chop  sense_a  sense_b  pair

* input switch and OTA gates
cload_a   sense_a  0  60f
cload_b   sense_b  0  60f

* ======================================================================
* Controls
* ======================================================================

* Unit 0 on force_a, hold and chop low. The control steps every unit and
* both chop states in turn.
vsel0     sel0_src  0  dc {vdd}
vsel1     sel1_src  0  dc 0
vsel2     sel2_src  0  dc 0
vsel3     sel3_src  0  dc 0
vsel4     sel4_src  0  dc 0
vsel5     sel5_src  0  dc 0
vsel6     sel6_src  0  dc 0
vsel7     sel7_src  0  dc 0
vsel8     sel8_src  0  dc 0
vchop     chop_src  0  dc 0
vhold     hold_src  0  dc 0

rsel0     sel0_src  sel0  1k
rsel1     sel1_src  sel1  1k
rsel2     sel2_src  sel2  1k
rsel3     sel3_src  sel3  1k
rsel4     sel4_src  sel4  1k
rsel5     sel5_src  sel5  1k
rsel6     sel6_src  sel6  1k
rsel7     sel7_src  sel7  1k
rsel8     sel8_src  sel8  1k
rchop     chop_src  chop  1k
rhold     hold_src  hold  1k

* ======================================================================
* Measurement
* ======================================================================

* The output currents are read from the cascodes of each side. With chop
* high, out_a feeds force_b, so the pair sees the inverse ratio, and the
* average of ΔVbe over both states sees their geometric mean.
.control
set num_threads=1
set unit = _mv
op
let supply = v(vdd_src)
set supply = "$&supply"

* mirror ratio, unit 0 single
* Every op starts a new plot, so results carry over as variables.
set margin_mirror = 1
set margin_cascode = 1
foreach state 0 1
  let level = $state * $supply
  set level = "$&level"
  alter vchop dc = $level
  op
  let current_a = @n.xpair.xm_oac0.nsg13_lv_pmos[ids] + @n.xpair.xm_oac1.nsg13_lv_pmos[ids] + @n.xpair.xm_oac2.nsg13_lv_pmos[ids]
  let current_b = @n.xpair.xm_obc0.nsg13_lv_pmos[ids] + @n.xpair.xm_obc1.nsg13_lv_pmos[ids] + @n.xpair.xm_obc2.nsg13_lv_pmos[ids]
  let dead = (current_a lt 0.1e-6) + (current_b lt 0.1e-6)
  if dead > 0
    echo "pair_mirror: a mirror output carries no current"
    quit 1
  end
  let ratio = current_a / current_b
  let output = (current_a + current_b) / 2
  set ratio$state = "$&ratio"
  set output$state = "$&output"
  foreach device xm_oa0 xm_oa1 xm_oa2 xm_ob0 xm_ob1 xm_ob2
    let margin = @n.xpair.{$device}.nsg13_lv_pmos[vds] - @n.xpair.{$device}.nsg13_lv_pmos[vdss]
    let least = (margin lt $margin_mirror) * margin + (margin ge $margin_mirror) * $margin_mirror
    set margin_mirror = "$&least"
  end
  foreach device xm_oac0 xm_oac1 xm_oac2 xm_obc0 xm_obc1 xm_obc2
    let margin = @n.xpair.{$device}.nsg13_lv_pmos[vds] - @n.xpair.{$device}.nsg13_lv_pmos[vdss]
    let least = (margin lt $margin_cascode) * margin + (margin ge $margin_cascode) * $margin_cascode
    set margin_cascode = "$&least"
  end
end

let mirror_ratio_pct         = ($ratio0 - 1) * 100
let mirror_ratio_high_pct    = ($ratio1 - 1) * 100
let mirror_ratio_chopped_pct = (sqrt($ratio0 / $ratio1) - 1) * 100
let mirror_output_ua         = ($output0 + $output1) / 2 * 1e6
let mirror_margin_mv         = $margin_mirror * 1e3
let cascode_margin_mv        = $margin_cascode * 1e3
echo "mirror_ratio_pct = $&mirror_ratio_pct"
echo "mirror_ratio_high_pct = $&mirror_ratio_high_pct"
echo "mirror_ratio_chopped_pct = $&mirror_ratio_chopped_pct"
echo "mirror_output_ua = $&mirror_output_ua"
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"

* static configurations, both chop states averaged
alter vchop dc = 0
alter vsel0 dc = 0
set sum = 0
foreach k 0 1 2 3 4 5 6 7 8
  alter vsel$k dc = $supply
  alter vchop dc = 0
  op
  let straight = v(sense_a) - v(sense_b)
  set straight = "$&straight"
  alter vchop dc = $supply
  op
  let config = (v(sense_a) - v(sense_b) + $straight) / 2 * 1e3
  let outside = (config lt 20) + (config gt 100)
  if outside > 0
    echo "pair_mirror: configuration $k is not at a diode difference"
    quit 1
  end
  echo "dvbe$k$unit = $&config"
  let sum = config + $sum
  set sum = "$&sum"
  alter vsel$k dc = 0
end
let dvbe_mean_mv = $sum / 9
echo "dvbe_mean_mv = $&dvbe_mean_mv"
.endc

.end
