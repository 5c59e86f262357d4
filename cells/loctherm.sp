* ----------------------------------------------------------------------
* loctherm.sp    top level of the temperature sensor
* ----------------------------------------------------------------------
* The logic runs in ngspice through d_cosim. The deck defines the models
* loctherm_logic (d_cosim), loctherm_adc and loctherm_dac (bridges), so
* each bench sets the logic's levels and the path of the compiled RTL.

.subckt loctherm vdd vss clk_ref rst_n en start ref_lo ref_hi ref_cm
+ temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11 temp12
+ done error
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13

* ======================================================================
* Sensing path
* ======================================================================

xbias   vdd vss en pbias nbias bias
xpair   vdd vss pbias nbias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 hold chop
+       sense_a sense_b pair
xswitch vdd vss s_lo s_hi s_pair ref_lo ref_hi ref_cm sense_a sense_b inp inn input_switch
xvtoi   vdd vss en pbias nbias inp inn ictl vtoi

* ======================================================================
* Detector
* ======================================================================

xring    vdd vss en ring_on ictl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ring

* phase wires, ring to latch bank
cw_ph0  ph0  vss  10f  $ wire estimate
cw_ph1  ph1  vss  10f  $ wire estimate
cw_ph2  ph2  vss  10f  $ wire estimate
cw_ph3  ph3  vss  10f  $ wire estimate
cw_ph4  ph4  vss  10f  $ wire estimate
cw_ph5  ph5  vss  10f  $ wire estimate
cw_ph6  ph6  vss  10f  $ wire estimate
cw_ph7  ph7  vss  10f  $ wire estimate
cw_ph8  ph8  vss  10f  $ wire estimate
cw_ph9  ph9  vss  10f  $ wire estimate

xcounter vdd vss ph0 ph5 g0 g1 g2 g3 c0 c1 c2 c3 coarse_counter

* counter outputs, counter to latch bank and logic
cw_g0  g0  vss  5f  $ wire estimate
cw_g1  g1  vss  5f  $ wire estimate
cw_g2  g2  vss  5f  $ wire estimate
cw_g3  g3  vss  5f  $ wire estimate
cw_c0  c0  vss  5f  $ wire estimate
cw_c1  c1  vss  5f  $ wire estimate
cw_c2  c2  vss  5f  $ wire estimate
cw_c3  c3  vss  5f  $ wire estimate

xlatches vdd vss clk_ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 g0 g1 g2 g3 c0 c1 c2 c3
+        q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 latch_bank

* ======================================================================
* Logic
* ======================================================================

ain  [clk_ref rst_n en start q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17]
+    [d_clk d_rst_n d_en d_start d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+     d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17] loctherm_adc

alogic [d_clk d_rst_n d_en d_start d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+       d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17]
+      [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_hold d_chop
+       d_s_lo d_s_hi d_s_pair
+       d_temp0 d_temp1 d_temp2 d_temp3 d_temp4 d_temp5 d_temp6 d_temp7 d_temp8 d_temp9
+       d_temp10 d_temp11 d_temp12 d_done d_error d_ring_on
+       d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8
+       d_count9 d_count10 d_count11 d_count12 d_count13] loctherm_logic

* Control lines end on the blocks' own transistor drivers
aout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_hold d_chop
+     d_s_lo d_s_hi d_s_pair
+     d_temp0 d_temp1 d_temp2 d_temp3 d_temp4 d_temp5 d_temp6 d_temp7 d_temp8 d_temp9
+     d_temp10 d_temp11 d_temp12 d_done d_error d_ring_on
+     d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8
+     d_count9 d_count10 d_count11 d_count12 d_count13]
+    [sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 hold chop s_lo s_hi s_pair
+     temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11 temp12
+     done error ring_on
+     count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10
+     count11 count12 count13] loctherm_dac

* ======================================================================
* Wire estimates
* ======================================================================

cw_sense_a  sense_a  vss 20f  $ wire estimate, pair to V-to-I
cw_sense_b  sense_b  vss 20f  $ wire estimate, pair to V-to-I
cw_inp      inp      vss 20f  $ wire estimate, pair to V-to-I
cw_inn      inn      vss 20f  $ wire estimate, pair to V-to-I
cw_ictl     ictl     vss 15f  $ wire estimate, V-to-I to ring
cw_ring_on  ring_on  vss 10f  $ wire estimate, logic to ring
cw_clk_ref  clk_ref  vss 30f  $ wire estimate, clock to latch bank and logic
cw_q0       q0       vss 5f   $ wire estimate, sampler to logic
cw_q1       q1       vss 5f   $ wire estimate, sampler to logic
cw_q2       q2       vss 5f   $ wire estimate, sampler to logic
cw_q3       q3       vss 5f   $ wire estimate, sampler to logic
cw_q4       q4       vss 5f   $ wire estimate, sampler to logic
cw_q5       q5       vss 5f   $ wire estimate, sampler to logic
cw_q6       q6       vss 5f   $ wire estimate, sampler to logic
cw_q7       q7       vss 5f   $ wire estimate, sampler to logic
cw_q8       q8       vss 5f   $ wire estimate, sampler to logic
cw_q9       q9       vss 5f   $ wire estimate, sampler to logic
cw_q10      q10      vss 5f   $ wire estimate, sampler to logic
cw_q11      q11      vss 5f   $ wire estimate, sampler to logic
cw_q12      q12      vss 5f   $ wire estimate, sampler to logic
cw_q13      q13      vss 5f   $ wire estimate, sampler to logic
cw_q14      q14      vss 5f   $ wire estimate, sampler to logic
cw_q15      q15      vss 5f   $ wire estimate, sampler to logic
cw_q16      q16      vss 5f   $ wire estimate, sampler to logic
cw_q17      q17      vss 5f   $ wire estimate, sampler to logic

.ends loctherm
