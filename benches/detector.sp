detector: ring, counter, latch bank and logic against the ring's own steps

* ======================================================================
* Logic in d_cosim
* ======================================================================

.model detector_probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/detector_probe.vvp"] delay=200p
.model loctherm_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model loctherm_dac   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.csparam vdd_logic={vdd}

* ======================================================================
* Supply, clock and ring current
* ======================================================================

* The supply ramps up from zero, so the operating point is the trivial one
* at 0 V. With mismatch the operating point of the stopped ring, the
* counter and the samplers at full supply is not found.
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 2                                 $ package and grid
csupply vdd    0   200p                              $ on-chip decoupling

vclock  clock_src 0 pulse(0 {vdd} 70n 200p 200p 31.05n 62.5n)
rclock  clock_src clk_ref 50
cw_clk  clk_ref 0 30f                                $ wire estimate, clock to latch bank and logic

* The current rises across the counted window from the low to the high end
* of the ring's range, so one window sees every ring speed.
.param i_low=3.0u i_high=16u
iring   ictl 0 pwl(0 0 50n {i_low} 1.25u {i_low} 3.35u {i_high})
cw_ictl ictl 0 15f                                   $ wire estimate, V-to-I to ring

ven    en_src    0 pwl(0 0 50n {vdd})
vreset reset_src 0 pwl(0 0 100n 0 100.2n {vdd})
vstart start_src 0 pwl(0 0 200n 0 200.2n {vdd})
ren    en_src    en      1k
rreset reset_src rst_n   1k
rstart start_src start   1k

* ======================================================================
* Detector
* ======================================================================

xring    vdd 0 en ring_on ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ring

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

xcounter vdd 0 ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3 coarse_counter

* counter outputs, counter to latch bank and logic
cw_g0  g0  0  5f  $ wire estimate
cw_g1  g1  0  5f  $ wire estimate
cw_g2  g2  0  5f  $ wire estimate
cw_g3  g3  0  5f  $ wire estimate
cw_c0  c0  0  5f  $ wire estimate
cw_c1  c1  0  5f  $ wire estimate
cw_c2  c2  0  5f  $ wire estimate
cw_c3  c3  0  5f  $ wire estimate

xlatches vdd 0 clk_ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3
+        q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 latch_bank

ain  [clk_ref rst_n en start q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17]
+    [d_clk d_rst_n d_en d_start d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+     d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17] loctherm_adc
alogic [d_clk d_rst_n d_en d_start d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+       d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17]
+      [d_run0 d_run1 d_run2 d_run3 d_run4 d_run5 d_run6 d_run7 d_run8 d_run9 d_run10
+       d_run11 d_run12 d_run13 d_first d_ring_on] detector_probe
aout [d_run0 d_run1 d_run2 d_run3 d_run4 d_run5 d_run6 d_run7 d_run8 d_run9 d_run10
+     d_run11 d_run12 d_run13 d_first d_ring_on]
+    [run0 run1 run2 run3 run4 run5 run6 run7 run8 run9 run10 run11 run12 run13 first ring_on]
+    loctherm_dac

cw_q0   q0  0 5f                                     $ wire estimate, sampler to logic
cw_q1   q1  0 5f                                     $ wire estimate, sampler to logic
cw_q2   q2  0 5f                                     $ wire estimate, sampler to logic
cw_q3   q3  0 5f                                     $ wire estimate, sampler to logic
cw_q4   q4  0 5f                                     $ wire estimate, sampler to logic
cw_q5   q5  0 5f                                     $ wire estimate, sampler to logic
cw_q6   q6  0 5f                                     $ wire estimate, sampler to logic
cw_q7   q7  0 5f                                     $ wire estimate, sampler to logic
cw_q8   q8  0 5f                                     $ wire estimate, sampler to logic
cw_q9   q9  0 5f                                     $ wire estimate, sampler to logic
cw_q10  q10 0 5f                                     $ wire estimate, sampler to logic
cw_q11  q11 0 5f                                     $ wire estimate, sampler to logic
cw_q12  q12 0 5f                                     $ wire estimate, sampler to logic
cw_q13  q13 0 5f                                     $ wire estimate, sampler to logic
cw_q14  q14 0 5f                                     $ wire estimate, sampler to logic
cw_q15  q15 0 5f                                     $ wire estimate, sampler to logic
cw_q16  q16 0 5f                                     $ wire estimate, sampler to logic
cw_q17  q17 0 5f                                     $ wire estimate, sampler to logic
cw_ring_on ring_on 0 10f                             $ wire estimate, logic to ring

.control
set num_threads=1
save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 first ring_on v(xlatches.ck0)
+ run0 run1 run2 run3 run4 run5 run6 run7 run8 run9 run10 run11 run12 run13
tran 0.5n 3.6u 0 0.1n
rusage trantime tranpoints traniter
let threshold = vdd_logic / 2
let cycle_ref = 62.5e-9

* The flag names the sample that the latch bank takes at the next edge of
* its own clock node, where the truth is taken too. The flag rises just
* after a clock edge, and the clock tree of a drawn latch bank can lag it by
* more than the flag does, so the edges are counted from a quarter cycle
* after the flag.
let t_flag = -1
meas tran t_flag when v(first)=$&threshold rise=1
if t_flag < 0
  echo "detector: the window never began"
  quit 1
end
let t_from = t_flag + cycle_ref / 4
let instants = vector(33)
let k = 0
while k < 33
  let t_edge = -1
  let edge = k + 1
  meas tran t_edge when v(xlatches.ck0)=$&threshold rise=$&edge td=$&t_from
  if t_edge < 0
    echo "detector: sample $&k of the window is missing"
    quit 1
  end
  let instants[k] = t_edge
  let k = k + 1
end
source $ROOT/benches/ring_steps.ctl

* The accumulator holds a sample two clk_ref cycles after it is taken.
let detected = vector(33) * 0
let k = 0
while k < 33
  let t_read = instants[k] + 2.5 * cycle_ref
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    let level = -1
    meas tran level find v(run$bit) at=$&t_read
    if level < 0
      echo "detector: running count unread after sample $&k"
      quit 1
    end
    let detected[k] = detected[k] + (level gt threshold) * 2^$bit
  end
  let k = k + 1
end

let errors = detected - steps
source $ROOT/benches/worst_error.ctl
let first_error = errors[1]
let total = steps[32]
let count_last = detected[32]
let ring_mhz = total / 10 / (instants[32] - instants[0]) / 1e6
let first_mhz = (steps[2] - steps[0]) / 10 / (instants[2] - instants[0]) / 1e6
let last_mhz = (steps[32] - steps[30]) / 10 / (instants[32] - instants[30]) / 1e6
echo "count_steps = $&count_last"
echo "truth_steps = $&total"
echo "first_error_steps = $&first_error"
echo "worst_sample = $&worst_index"
echo "low_mhz = $&first_mhz"
echo "high_mhz = $&last_mhz"
echo "ring_mhz = $&ring_mhz"
echo "count_error_steps = $&worst"
.endc
.end
