Bias start-up from a supply ramp and from power-down
* ----------------------------------------------------------------------
* startup.sp    bias start-up on a supply ramp and on enable
* ----------------------------------------------------------------------

* Trapezoidal integration keeps a slow undamped error on the enabled bias of
* run 2 (settle_en_us of 19 us at a 10 ns and at a 0.1 ns bound), where gear
* settles at 0.36 us at both bounds. The bench has no ring, so it takes gear.
.option method=gear

.include cells/vtoi.sp

* ======================================================================
* Run 1: supply ramp, en tied to the supply
* ======================================================================

vramp        ramp_src   0        pwl(0 0 1u {vdd})
rramp        ramp_src   vdd_r    10
xbias_r      vdd_r      0        vdd_r  pbias_r nbias_r bias

* next stages: the pair in its reset state and the V-to-I on the pair, its
* output into a copy of the ring's input diode
rsel0_r      vdd_r      sel0_r   1k
xpair_r      vdd_r      0        pbias_r nbias_r sel0_r 0 0 0 0 0 0 0 0 0 0 sense_a_r sense_b_r pair
xvtoi_r      vdd_r      0        vdd_r  pbias_r nbias_r sense_a_r sense_b_r ictl_r vtoi
xictl_r      ictl_r     ictl_r   vdd_r  vdd_r  sg13_lv_pmos w=4u l=1.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* sense copies
xsense_p_r   p_drain_r  pbias_r  vdd_r  vdd_r  sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vsense_p_r   p_drain_r  0        0
xsense_n_r   n_drain_r  nbias_r  0      0      sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
vsense_n_r   vdd_r      n_drain_r 0

* ======================================================================
* Run 2: supply settled by 0.5 us with en low, en rises at 1 us
* ======================================================================

* Both runs start from 0 V, so the operating point is the trivial one. The
* power-down operating point with the pair and the V-to-I as loads failed
* to converge with a faulty start-up at ss_cold and -40 C.
vsupply      supply_src 0        pwl(0 0 0.5u {vdd})
rsupply      supply_src vdd_e    10
ven          en_src     0        pwl(0 0 1u 0 1.0001u {vdd})
ren          en_src     en_e     1k
xbias_e      vdd_e      0        en_e   pbias_e nbias_e bias

* next stages: the pair in its reset state and the V-to-I on the pair, its
* output into a copy of the ring's input diode
rsel0_e      vdd_e      sel0_e   1k
xpair_e      vdd_e      0        pbias_e nbias_e sel0_e 0 0 0 0 0 0 0 0 0 0 sense_a_e sense_b_e pair
xvtoi_e      vdd_e      0        en_e  pbias_e nbias_e sense_a_e sense_b_e ictl_e vtoi
xictl_e      ictl_e     ictl_e   vdd_e  vdd_e  sg13_lv_pmos w=4u l=1.2u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* sense copies
xsense_p_e   p_drain_e  pbias_e  vdd_e  vdd_e  sg13_lv_pmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
vsense_p_e   p_drain_e  0        0
xsense_n_e   n_drain_e  nbias_e  0      0      sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
vsense_n_e   vdd_e      n_drain_e 0

* ======================================================================
* Measurement
* ======================================================================

.control
set num_threads=1
save i(vsense_p_r) i(vsense_n_r) i(vsense_p_e) i(vsense_n_e)
tran 2n 20u 0 10n

* The settling time is the last sample outside the 1% band. A current
* that never reached 0.2 uA reads as 1000 us, so a failed start never passes.
let last  = length(time) - 1
let t0_en = 1u

let current    = i(vsense_p_r)
let final      = current[last]
let settle_p_r = 1000
if abs(final) > 0.2u
  let settle_p_r = vecmax(time * (abs(current/final - 1) gt 0.01)) * 1e6
end

let current    = i(vsense_n_r)
let final      = current[last]
let settle_n_r = 1000
if abs(final) > 0.2u
  let settle_n_r = vecmax(time * (abs(current/final - 1) gt 0.01)) * 1e6
end

let current    = i(vsense_p_e)
let final      = current[last]
let settle_p_e = 1000
if abs(final) > 0.2u
  let settle_p_e = (vecmax(time * (abs(current/final - 1) gt 0.01)) - t0_en) * 1e6
end

let current    = i(vsense_n_e)
let final      = current[last]
let settle_n_e = 1000
if abs(final) > 0.2u
  let settle_n_e = (vecmax(time * (abs(current/final - 1) gt 0.01)) - t0_en) * 1e6
end

let settle_us    = max(settle_p_r, settle_n_r)
let settle_en_us = max(settle_p_e, settle_n_e)
let ibias_p_ua   = i(vsense_p_r)[last]*1e6
let ibias_n_ua   = i(vsense_n_r)[last]*1e6
echo "settle_us = $&settle_us"
echo "settle_en_us = $&settle_en_us"
echo "ibias_p_ua = $&ibias_p_ua"
echo "ibias_n_ua = $&ibias_n_ua"
.endc

.end
