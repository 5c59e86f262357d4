core check of ring, coarse counter and latch bank

* ----------------------------------------------------------------------
* core_check.sp    ring, counter and sampled words at two currents
* ----------------------------------------------------------------------

* Tolerance relaxed to reach 16 reference cycles in a design run. On a
* 150 ns run at tt the ring frequency moved by under 0.1% against 1e-4.
* The time step is capped at 0.1 ns because longer steps stopped the run
* on 'timestep too small' at ictl. The shunts give the dynamic nodes of the
* counter and samplers a path in the operating point, which failed at ss_cold.
.option method=trap chgtol=1e-13 reltol=1e-3 rshunt=1e12

* supplies and stimulus
.param iset = 5.5u
vring  vddr  0  {vdd}
vdet   vddd  0  {vdd}
ven    en    0  pwl(0 0 5n 0 5.2n {vdd})
iictl  ictl  0  pwl(0 0 2n {iset})
vclk   clks  0  pulse(0 {vdd} 30n 200p 200p 31.05n 62.5n)
rclk   clks  clk  50

* core
xring   vddr 0 en en ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ring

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

xcount  vddd 0 ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3 coarse_counter

* counter outputs, counter to latch bank and logic
cw_g0  g0  0  5f  $ wire estimate
cw_g1  g1  0  5f  $ wire estimate
cw_g2  g2  0  5f  $ wire estimate
cw_g3  g3  0  5f  $ wire estimate
cw_c0  c0  0  5f  $ wire estimate
cw_c1  c1  0  5f  $ wire estimate
cw_c2  c2  0  5f  $ wire estimate
cw_c3  c3  0  5f  $ wire estimate

xbank   vddd 0 clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 latch_bank

* logic input loads
cq0  q0  0 3f
cq1  q1  0 3f
cq2  q2  0 3f
cq3  q3  0 3f
cq4  q4  0 3f
cq5  q5  0 3f
cq6  q6  0 3f
cq7  q7  0 3f
cq8  q8  0 3f
cq9  q9  0 3f
cq10 q10 0 3f
cq11 q11 0 3f
cq12 q12 0 3f
cq13 q13 0 3f
cq14 q14 0 3f
cq15 q15 0 3f
cq16 q16 0 3f
cq17 q17 0 3f

.control
set num_threads=1
save v(vddr) v(ph0) v(g0) v(g1) v(g2) v(g3) v(c0) v(c1) v(c2) v(c3)
save v(xbank.ck0) i(vring) i(vdet)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
save v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17)

* top of the range: the current is scaled twice on short runs until the
* ring runs at 205 MHz, just above the range, where a step is 0.49 ns
let top = 16u
let pass = 0
while pass lt 2
  alterparam iset = $&top
  reset
  tran 0.5n 150n 0 0.1n
  let cal1 = -1
  let cal2 = -1
  meas tran vcal find v(vddr) at=1n
  let mid = vcal/2
  meas tran cal1 when v(ph0)=$&mid rise=5
  meas tran cal2 when v(ph0)=$&mid rise=15
  if (cal1 lt 0) or (cal2 le cal1)
    echo "core_check: the ring did not run at the top current"
    quit 1
  end
  let top = top * 205e6 * (cal2 - cal1)/10
  let pass = pass + 1
end
let itop = top*1e6
echo "i_top_ua = $&itop"
set top = "$&top"

foreach current 5.5u $top
  alterparam iset = $current
  reset
  tran 0.5n 1.2u 0 0.1n
  rusage trantime tranpoints traniter

  * ring frequency and supply currents
  meas tran vsup find v(vddr) at=1n
  let th = vsup/2
  let lo = 0.1*vsup
  let hi = 0.9*vsup
  meas tran tf1 when v(ph0)=$&th rise=10
  meas tran tf2 when v(ph0)=$&th rise=40
  let period = (tf2 - tf1)/30
  let f = 1e-6/period
  let step = period/10
  meas tran iring avg i(vring) from=200n to=1.15u
  meas tran idet avg i(vdet) from=200n to=1.15u
  let iring = -1e6*iring
  let idet = -1e6*idet

  * counter steps and copies
  let gray = 0
  let copies = 0
  let last = -1
  let rise = 10
  while rise lt 40
    meas tran tr when v(ph0)=$&th rise=$&rise
    let tg = tr + 0.4*period
    let tc = tr + 0.9*period
    let tp = tr + 0.25*period
    let value = 0
    let early = 0
    let held = 0
    let bit = 3
    while bit ge 0
      meas tran vg find v(g$&bit) at=$&tg
      meas tran vc find v(c$&bit) at=$&tc
      meas tran vp find v(c$&bit) at=$&tp
      let value = 2*value + (((vg gt th) + value - 2*floor(value/2)) eq 1)
      let early = 2*early + (((vp gt th) + early - 2*floor(early/2)) eq 1)
      let held = held + ((vg gt th) ne (vc gt th))
      let bit = bit - 1
    end
    if (last ge 0) and (value ne (last + 1 - 16*floor((last + 1)/16)))
      let gray = gray + 1
    end

    * the copy keeps the previous count until ph5 and takes the new one after
    if (last ge 0) and (early ne last)
      let held = held + 1
    end
    if held gt 0
      let copies = copies + 1
    end
    let last = value
    let rise = rise + 1
  end

  * sampled words
  let idx = vector(10)
  let words = 0
  let illegal = 0
  let coarse = 0
  let unsettled = 0
  let drifted = 0
  let edge = 3
  while edge le 18
    meas tran ts when v(xbank.ck0)=$&th rise=$&edge
    let tq = ts + 2n
    let tl = ts + 60n
    let s = vector(18)*0
    let k = 0
    while k lt 18
      meas tran vq find v(q$&k) at=$&tq
      meas tran vl find v(q$&k) at=$&tl
      let s[$&k] = vq
      let drifted = drifted + ((vl gt th) ne (vq gt th)) + (vl gt lo)*(vl lt hi)
      let k = k + 1
    end
    let unsettled = unsettled + mean((s gt lo)*(s lt hi))*18
    let bits = s gt th
    let word = vector(10)*0
    let k = 0
    while k lt 10
      let word[$&k] = bits[$&k]
      let k = k + 1
    end

    * gray to binary of the sampled counter and copy
    let b3 = bits[13]
    let b2 = b3 + bits[12] - 2*b3*bits[12]
    let b1 = b2 + bits[11] - 2*b2*bits[11]
    let b0 = b1 + bits[10] - 2*b1*bits[10]
    let counter = 8*b3 + 4*b2 + 2*b1 + b0
    let b3 = bits[17]
    let b2 = b3 + bits[16] - 2*b3*bits[16]
    let b1 = b2 + bits[15] - 2*b2*bits[15]
    let b0 = b1 + bits[14] - 2*b1*bits[14]
    let copy = 8*b3 + 4*b2 + 2*b1 + b0

    * distance to the ten legal words
    let distance = vector(10)*0
    let p = 0
    while p lt 10
      let offset = p - idx
      let offset = offset - 10*floor(offset/10)
      let ideal = offset lt 5
      let distance[$&p] = mean(abs(word - ideal))*10
      let p = p + 1
    end
    let best = vecmin(distance)

    if best gt 1
      let illegal = illegal + 1
    else
      * any nearest position whose rule gives the counter after the latest ph0 edge
      let agree = 0
      let p = 0
      while p lt 10
        if distance[$&p] eq best
          let tc = ts + (4.5 - p)*step
          meas tran r0 find v(g0) at=$&tc
          meas tran r1 find v(g1) at=$&tc
          meas tran r2 find v(g2) at=$&tc
          meas tran r3 find v(g3) at=$&tc
          let b3 = r3 gt th
          let b2 = b3 + (r2 gt th) - 2*b3*(r2 gt th)
          let b1 = b2 + (r1 gt th) - 2*b2*(r1 gt th)
          let b0 = b1 + (r0 gt th) - 2*b1*(r0 gt th)
          let actual = 8*b3 + 4*b2 + 2*b1 + b0
          let taken = copy
          if p le 2
            let taken = copy + 1 - 16*floor((copy + 1)/16)
          end
          if (p ge 3) and (p le 7)
            let taken = counter
          end
          if taken eq actual
            let agree = 1
          end
        end
        let p = p + 1
      end
      if agree eq 0
        let coarse = coarse + 1
      end
    end
    let words = words + 1
    let edge = edge + 1
  end

  echo "f_mhz = $&f"
  echo "idd_ring_ua = $&iring"
  echo "idd_detect_ua = $&idet"
  echo "words = $&words"
  echo "illegal_words = $&illegal"
  echo "coarse_errors = $&coarse"
  echo "unsettled_bits = $&unsettled"
  echo "drifted_bits = $&drifted"
  echo "gray_errors = $&gray"
  echo "copy_errors = $&copies"
end
.endc

.end
