Pair held in the reset state of the DEM
* ----------------------------------------------------------------------
* pair_reset.sp    pair operating point with unit 0 on force_a
* ----------------------------------------------------------------------

* ======================================================================
* Supplies and bias
* ======================================================================

vsupply   vdd   0  {vdd}
xbias     vdd   0  vdd  pbias  nbias  bias

* ======================================================================
* Pair in reset
* ======================================================================

* Unit 0 on force_a, the other eight on force_b, hold and chop low
vsel0     sel0  0  {vdd}
vsel1     sel1  0  0
vsel2     sel2  0  0
vsel3     sel3  0  0
vsel4     sel4  0  0
vsel5     sel5  0  0
vsel6     sel6  0  0
vsel7     sel7  0  0
vsel8     sel8  0  0
vhold     hold  0  0
vchop     chop  0  0

xpair  vdd  0  pbias  nbias  sel0  sel1  sel2  sel3  sel4  sel5  sel6  sel7  sel8
+      hold  chop  sense_a  sense_b  pair

* input switch and OTA gates
cload_a   sense_a  0  60f
cload_b   sense_b  0  60f

* ======================================================================
* Measurement
* ======================================================================

* A diode of the pair sits between 0.35 V (one unit of eight, 125 C) and
* 0.95 V (-40 C, slow HBT). A node left floating reads near a rail or at
* a leakage level well outside that range.
.control
set num_threads=1
let sense_a_v = -1
let sense_b_v = -1
op
let sense_a_v = v(sense_a)
let sense_b_v = v(sense_b)
let dvbe_mv = (sense_a_v - sense_b_v) * 1e3
echo "sense_a_v = $&sense_a_v"
echo "sense_b_v = $&sense_b_v"
echo "dvbe_mv = $&dvbe_mv"

let inside = (sense_a_v gt 0.35) * (sense_a_v lt 0.95) * (sense_b_v gt 0.35) * (sense_b_v lt 0.95)
let ordered = (dvbe_mv gt 20) * (dvbe_mv lt 100)
if inside * ordered eq 0
  echo "pair_reset: a sense node is not at a diode voltage"
  quit 1
end
.endc

.end
