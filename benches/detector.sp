detector: ring, counter, latch bank and logic against the ring's own edges

* ======================================================================
* Logic in d_cosim
* ======================================================================

.model loctherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loctherm_logic.vvp"] delay=200p
.model loctherm_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model loctherm_dac   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.csparam vdd_logic={vdd}

* ======================================================================
* Supply, clock and ring current
* ======================================================================

vsupply supply 0 {vdd}
rsupply supply vdd 2                                 $ package and grid
csupply vdd    0   200p                              $ on-chip decoupling

vclock  clock_src 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)
rclock  clock_src clk_ref 50

* Low end of the ring's range in the first window, high end in the second
iring   ictl 0 pwl(0 4.5u 4.0u 4.5u 4.1u 14u)

* en off and on once before the start
ven    en_src    0 pwl(0 {vdd} 150n {vdd} 150.2n 0 300n 0 300.2n {vdd})
vreset reset_src 0 pwl(0 0 100n 0 100.2n {vdd})
vstart start_src 0 pwl(0 0 500n 0 500.2n {vdd} 1500n {vdd} 1500.2n 0)
ren    en_src    en      1k
rreset reset_src rst_n   1k
rstart start_src start   1k

* ======================================================================
* Detector
* ======================================================================

xring    vdd 0 en en ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ring
xcounter vdd 0 ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3 coarse_counter
xlatches vdd 0 clk_ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3
+        q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 latch_bank

ain  [clk_ref rst_n en start q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17]
+    [d_clk d_rst_n d_en d_start d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+     d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17] loctherm_adc
alogic [d_clk d_rst_n d_en d_start d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+       d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17]
+      [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_hold d_chop
+       d_s_lo d_s_hi d_s_pair
+       d_temp0 d_temp1 d_temp2 d_temp3 d_temp4 d_temp5 d_temp6 d_temp7 d_temp8 d_temp9
+       d_temp10 d_temp11 d_temp12 d_done d_error
+       d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8
+       d_count9 d_count10 d_count11 d_count12 d_count13] loctherm_logic
aout [d_s_hi d_s_pair d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6
+     d_count7 d_count8 d_count9 d_count10 d_count11 d_count12 d_count13]
+    [s_hi s_pair count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+     count10 count11 count12 count13] loctherm_dac

* The ring has no stable operating point with en high: hold one stage for the
* operating point, so it starts from a defined state at t = 0.
.ic v(xring.a1)=0 v(xring.b1)={vdd}
cw_clk clk_ref 0 30f                                 $ wire estimate, clock to latch bank and logic

.control
set num_threads=1
save ph0 clk_ref s_hi s_pair count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13
tran 0.5n 7.3u 0 0.2n
let threshold = vdd_logic / 2
let cycle_ref = 62.5e-9

* Last sample of each window: the clk_ref edge that moves the mode lines
foreach window 1 2
  let t_mode = -1
  if $window eq 1
    meas tran t_mode when v(s_hi)=$&threshold rise=1
  else
    meas tran t_mode when v(s_pair)=$&threshold rise=1
  end
  if t_mode < 0
    echo "detector: window $window never ended"
    quit 1
  end
  let t_search = t_mode - 0.5 * cycle_ref
  meas tran t_end when v(clk_ref)=$&threshold rise=1 td=$&t_search
  let t_start = t_end - 32 * cycle_ref
  source $ROOT/benches/ring_phase.ctl
  let truth = 10 * periods

  * Count as the logic holds it a few cycles after the window
  let t_read = t_end + 6 * cycle_ref
  let detected = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    meas tran count_bit$k find v(count$k) at=$&t_read
    let detected = detected + (count_bit$k gt threshold) * 2^$k
  end
  let count_error = detected - truth
  let frequency = periods / (32 * cycle_ref) / 1e6
  echo "count_steps = $&detected"
  echo "truth_steps = $&truth"
  echo "ring_mhz = $&frequency"
  echo "count_error_steps = $&count_error"
end
.endc
.end
