Pair with DEM running against its static configurations
* ----------------------------------------------------------------------
* pair_dem.sp    pair with DEM, chop and hold against its DC configurations
* ----------------------------------------------------------------------

* ======================================================================
* Supplies and bias
* ======================================================================

vsupply   vdd_src   0  {vdd}
rsupply   vdd_src   vdd  10
vpair     vdd       vdd_pair  0
xbias     vdd  0  vdd  pbias  nbias  bias

* ======================================================================
* Pair and its load
* ======================================================================

xpair  vdd_pair  0  pbias  nbias  sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8
+      hold  chop  sense_a  sense_b  pair

* input switch and OTA gates
cload_a   sense_a  0  60f
cload_b   sense_b  0  60f

* ======================================================================
* Controls
* ======================================================================

* Half-cycles of 31.25 ns. The count runs from 1000 ns to 3000 ns, after
* 32 half-cycles of settling on units 4 to 8 with chop high. The DC values
* serve the static configurations only, since the transient starts from
* the PWL values at time zero.
vsel0   sel0_src   0  dc 0 pwl(0n 0  1000n 0  1000.1n {vdd}  1250n {vdd}
+ 1250.1n 0)
vsel1   sel1_src   0  dc 0 pwl(0n 0  1250n 0  1250.1n {vdd}  1468.75n {vdd}
+ 1468.85n 0)
vsel2   sel2_src   0  dc 0 pwl(0n 0  1468.75n 0  1468.85n {vdd}  1687.5n {vdd}
+ 1687.6n 0)
vsel3   sel3_src   0  dc 0 pwl(0n 0  1687.5n 0  1687.6n {vdd}  1906.25n {vdd}
+ 1906.35n 0)
vsel4   sel4_src   0  dc 0 pwl(0n {vdd}  125n {vdd}  125.1n 0  1906.25n 0
+ 1906.35n {vdd}  2125n {vdd}  2125.1n 0)
vsel5   sel5_src   0  dc 0 pwl(0n 0  125n 0  125.1n {vdd}  343.75n {vdd}
+ 343.85n 0  2125n 0  2125.1n {vdd}  2343.75n {vdd}
+ 2343.85n 0)
vsel6   sel6_src   0  dc 0 pwl(0n 0  343.75n 0  343.85n {vdd}  562.5n {vdd}
+ 562.6n 0  2343.75n 0  2343.85n {vdd}  2562.5n {vdd}
+ 2562.6n 0)
vsel7   sel7_src   0  dc 0 pwl(0n 0  562.5n 0  562.6n {vdd}  781.25n {vdd}
+ 781.35n 0  2562.5n 0  2562.6n {vdd}  2781.25n {vdd}
+ 2781.35n 0)
vsel8   sel8_src   0  dc 0 pwl(0n 0  781.25n 0  781.35n {vdd}  1000n {vdd}
+ 1000.1n 0  2781.25n 0  2781.35n {vdd})
vchop   chop_src   0  dc 0 pwl(0n {vdd}  1000n {vdd}  1000.1n 0  2000n 0
+ 2000.1n {vdd})
vhold   hold_src   0  dc 0 pwl(0n 0  93.75n 0  93.85n {vdd}  156.25n {vdd}
+ 156.35n 0  312.5n 0  312.6n {vdd}  375n {vdd}
+ 375.1n 0  531.25n 0  531.35n {vdd}  593.75n {vdd}
+ 593.85n 0  750n 0  750.1n {vdd}  812.5n {vdd}
+ 812.6n 0  968.75n 0  968.85n {vdd}  1031.25n {vdd}
+ 1031.35n 0  1218.75n 0  1218.85n {vdd}  1281.25n {vdd}
+ 1281.35n 0  1437.5n 0  1437.6n {vdd}  1500n {vdd}
+ 1500.1n 0  1656.25n 0  1656.35n {vdd}  1718.75n {vdd}
+ 1718.85n 0  1875n 0  1875.1n {vdd}  1937.5n {vdd}
+ 1937.6n 0  1968.75n 0  1968.85n {vdd}  2031.25n {vdd}
+ 2031.35n 0  2093.75n 0  2093.85n {vdd}  2156.25n {vdd}
+ 2156.35n 0  2312.5n 0  2312.6n {vdd}  2375n {vdd}
+ 2375.1n 0  2531.25n 0  2531.35n {vdd}  2593.75n {vdd}
+ 2593.85n 0  2750n 0  2750.1n {vdd}  2812.5n {vdd}
+ 2812.6n 0)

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

.control
set num_threads=1
set unit = _mv

* static configurations, chop low and high averaged
op
let supply = v(vdd_src)
set supply = "$&supply"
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
  echo "dvbe_config$k$unit = $&config"
  let sum = config + $sum
  set sum = "$&sum"
  alter vsel$k dc = 0
end

* DEM count
save v(sense_a) v(sense_b) i(vpair)
tran 0.1n 3u 0 1n
let dvbe = v(sense_a) - v(sense_b)
let ipair = i(vpair)
let dem_mean = -1
let ipair_mean = -1
meas tran dem_mean avg dvbe from=1u to=3u
meas tran ipair_mean avg ipair from=1u to=3u

* droop across the hold window at 1250 ns, scaled to 70 ns
let droop_a = -1
let droop_b = -1
meas tran start_a find v(sense_a) at=1220n
meas tran end_a   find v(sense_a) at=1280n
meas tran start_b find v(sense_b) at=1220n
meas tran end_b   find v(sense_b) at=1280n
let droop_a = abs(end_a - start_a) * 70/60 * 1e3
let droop_b = abs(end_b - start_b) * 70/60 * 1e3

if dem_mean > 0
  let dvbe_dem_mv  = dem_mean * 1e3
  let dvbe_dc_mv   = $sum / 9
  let dem_error_mv = dvbe_dem_mv - dvbe_dc_mv
  let hold_droop_mv = max(droop_a, droop_b)
  let ipair_ua     = ipair_mean * 1e6
  echo "dvbe_dem_mv = $&dvbe_dem_mv"
  echo "dvbe_dc_mv = $&dvbe_dc_mv"
  echo "dem_error_mv = $&dem_error_mv"
  echo "hold_droop_mv = $&hold_droop_mv"
  echo "ipair_ua = $&ipair_ua"
else
  echo "pair_dem: the count average failed"
  quit 1
end
.endc

.end
