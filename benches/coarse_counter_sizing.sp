coarse counter sizing: settling after ph0 and the copy on ph5

* ----------------------------------------------------------------------
* coarse_counter_sizing.sp    counter settling against drawn wire loads
* ----------------------------------------------------------------------

* ======================================================================
* Supply and phases
* ======================================================================

* ph0 and ph5 are opposite phases of the ring at the top of its range, with
* edges close to those of the ring's own phases at ss_cold near 180 MHz.
.param period=5n edge=0.15n
vsupply vdd   0  {vdd}
vph0    ph0   0  pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
vph5    ph5   0  pulse({vdd} 0 10n {edge} {edge} {period/2-edge} {period})

* ======================================================================
* Counter
* ======================================================================

xcounter vdd 0 ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3 coarse_counter

* Wire estimates at the ports. Inside the block g0 to g3 carry 19 to 25 fF
* and c0 to c3 6 to 12 fF (signoff extract signoff/core.toml
* coarse_counter); 5 fF more runs to the latch bank.
cw_g0  g0  0  30f  $ wire estimate
cw_g1  g1  0  30f  $ wire estimate
cw_g2  g2  0  30f  $ wire estimate
cw_g3  g3  0  30f  $ wire estimate
cw_c0  c0  0  17f  $ wire estimate
cw_c1  c1  0  17f  $ wire estimate
cw_c2  c2  0  17f  $ wire estimate
cw_c3  c3  0  17f  $ wire estimate

* sampler inputs of the latch bank
xmlpg0 0 g0 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlng0 0 g0 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpg1 0 g1 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlng1 0 g1 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpg2 0 g2 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlng2 0 g2 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpg3 0 g3 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlng3 0 g3 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpc0 0 c0 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlnc0 0 c0 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpc1 0 c1 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlnc1 0 c1 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpc2 0 c2 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlnc2 0 c2 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmlpc3 0 c3 vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p  as=0.09p  pd=1.2u ps=1.2u
xmlnc3 0 c3 0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* ======================================================================
* Clock branch replica
* ======================================================================

* The schematic's clock nets carry no wiring, so the phase gate, its two
* buffers, their wires and the clock gates of four flip-flops (n 0.45 um
* and p 2.4 um each) are repeated here with the drawn wire loads.
xmrn     cka  ph0  0    0    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.15p  as=0.15p  pd=1.6u  ps=1.6u
xmrp     cka  ph0  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xmbn     ckc  cka  0    0    sg13_lv_nmos  w=1u    l=0.13u  ng=1  ad=0.3p   as=0.3p   pd=2.6u  ps=2.6u
xmbp     ckc  cka  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u
xmcn     ckr  ckc  0    0    sg13_lv_nmos  w=2u    l=0.13u  ng=1  ad=0.6p   as=0.6p   pd=4.6u  ps=4.6u
xmcp     ckr  ckc  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  ad=1.2p   as=1.2p   pd=8.6u  ps=8.6u
cw_cka   cka  0    3f                                 $ wire estimate
cw_ckc   ckc  0    5f                                 $ wire estimate
cw_ckr   ckr  0    20f                                $ wire estimate
xmfn     0    ckr  0    0    sg13_lv_nmos  w=1.8u  l=0.13u  ng=1  ad=0.54p  as=0.54p  pd=4.2u  ps=4.2u
xmfp     vdd  ckr  vdd  vdd  sg13_lv_pmos  w=9.6u  l=0.13u  ng=1  ad=2.88p  as=2.88p  pd=19.8u ps=19.8u

* ======================================================================
* Measurement
* ======================================================================

* Every cycle one bit of g moves. Its crossing after the ph0 edge is the
* settling time, and at the ph0 edge that follows each ph5 edge the copy
* must equal the counter.
.control
set num_threads=1
save vdd ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3 ckr
tran 0.02n 100n 0 0.02n
let supply = v(vdd)[0]
let threshold = supply / 2
let cycles = 17
let settle = vector(cycles) * 0
let copy_errors = 0
let steps_wrong = 0
let glitch = 0
let k = 0
while k < cycles
  let edge = k + 2
  let t_edge = -1
  meas tran t_edge when v(ph0)=$&threshold rise=$&edge
  if t_edge < 0
    echo "coarse_counter_sizing: ph0 edge $&edge missing"
    quit 1
  end
  let t_before = t_edge - 0.05e-9
  let t_after = t_edge + 2.4e-9
  let moved = 0
  foreach bit 0 1 2 3
    let g_before = -10
    let g_after = -10
    let c_before = -10
    meas tran g_before find v(g$bit) at=$&t_before
    meas tran g_after find v(g$bit) at=$&t_after
    meas tran c_before find v(c$bit) at=$&t_before
    if (g_before < -1) or (g_after < -1) or (c_before < -1)
      echo "coarse_counter_sizing: bit $bit unread at edge $&edge"
      quit 1
    end
    if (g_before gt threshold) ne (c_before gt threshold)
      let copy_errors = copy_errors + 1
    end
    if (g_before gt threshold) ne (g_after gt threshold)
      let moved = moved + 1
      let t_cross = -1
      meas tran t_cross when v(g$bit)=$&threshold cross=1 td=$&t_edge
      if t_cross < 0
        echo "coarse_counter_sizing: g$bit never crossed after edge $&edge"
        quit 1
      end
      let settle[k] = t_cross - t_edge
    else
      let t_late = t_edge + 1e-9
      let g_peak = -10
      if g_before gt threshold
        meas tran g_peak min v(g$bit) from=$&t_edge to=$&t_late
        let excursion = supply - g_peak
      else
        meas tran g_peak max v(g$bit) from=$&t_edge to=$&t_late
        let excursion = g_peak
      end
      if g_peak < -1
        echo "coarse_counter_sizing: g$bit peak unread at edge $&edge"
        quit 1
      end
      if excursion > glitch
        let glitch = excursion
      end
    end
  end
  if moved ne 1
    let steps_wrong = steps_wrong + 1
  end
  let k = k + 1
end

let t_clock = -1
let t_ckr = -1
let t_fall10 = -1
let t_fall90 = -1
meas tran t_clock when v(ph0)=$&threshold rise=5
meas tran t_ckr when v(ckr)=$&threshold fall=1 td=$&t_clock
let high = 0.9 * supply
let low = 0.1 * supply
meas tran t_fall90 when v(ckr)=$&high fall=1 td=$&t_clock
meas tran t_fall10 when v(ckr)=$&low fall=1 td=$&t_clock
if (t_clock < 0) or (t_ckr < 0) or (t_fall90 < 0) or (t_fall10 < 0)
  echo "coarse_counter_sizing: clock replica edge missing"
  quit 1
end
let clock_delay_ps = (t_ckr - t_clock) * 1e12
let clock_fall_ps = (t_fall10 - t_fall90) * 1e12
let settle_ns = vecmax(settle) * 1e9
let settle_min_ns = vecmin(settle) * 1e9
echo "settle_ns = $&settle_ns"
echo "settle_min_ns = $&settle_min_ns"
echo "clock_delay_ps = $&clock_delay_ps"
echo "clock_fall_ps = $&clock_fall_ps"
let glitch_mv = glitch * 1e3
echo "glitch_mv = $&glitch_mv"
echo "copy_errors = $&copy_errors"
echo "steps_wrong = $&steps_wrong"
.endc
.end
