* ----------------------------------------------------------------------
* pair.sp    1:8 npn13G2 pair with DEM, chop and hold
* ----------------------------------------------------------------------

* ======================================================================
* Unit
* ======================================================================

* Self-heating is off (selft=0). At 0.5 uA a device it is negligible, and the
* thermal node of the model stalls the solver at low current.

.subckt pair_unit vdd vss sel force_a force_b select_a select_b

* devices
xq0            unit             unit             vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq1            unit             unit             vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq2            unit             unit             vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq3            unit             unit             vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch

* select input
xm_sel_n       sel_b            sel              vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, the logic sees four gates
xm_sel_p       sel_b            sel              vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges

* Each force gate is pulled up at once and pulled down only through the
* other gate once that gate is high, so a moving unit leaves its old side
* before it joins the new one. A gate floats only during that wait.
xm_gate_a_p    gate_a           sel              vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ releases force A as sel falls
xm_gate_a_na   gate_a           sel              gate_a_stack     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A waits for B off
xm_gate_a_nb   gate_a_stack     gate_b           vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_gate_b_p    gate_b           sel_b            vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ releases force B as sel rises
xm_gate_b_na   gate_b           sel_b            gate_b_stack     vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B waits for A off
xm_gate_b_nb   gate_b_stack     gate_a           vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series

* force switches
xm_fa          unit             gate_a           force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb          unit             gate_b           force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold

* Sense switches take the force gates, so they open with the break and
* close with the make. The sense path is held across both.
xm_san         unit             gate_b           select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sap         unit             gate_a           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sbn         unit             gate_a           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sbp         unit             gate_b           select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

.ends pair_unit

* ======================================================================
* Pair
* ======================================================================

.subckt pair vdd vss pbias nbias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ hold chop sense_a sense_b

* ======================================================================
* Cascoded mirror
* ======================================================================

* The units run long and in strong inversion for a low threshold spread per
* unit of current. The reference is a plain diode, since only the ratio of
* the two outputs reaches the pair, and the cascodes have a bias branch of
* their own.

* reference
xm_sink      mirror_gate      nbias            vss              vss  sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ NMOS unit of the bias, about 1.2 uA
xm_ref0      mirror_gate      mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ mirror unit, long for low spread per unit current
xm_ref1      mirror_gate      mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ mirror unit, long for low spread per unit current

* cascode bias
xm_cb_sink   cascode_gate     nbias            vss              vss  sg13_lv_nmos w=1u l=4u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ half the unit's density, about 0.7 uA
xm_cb        cascode_gate     cascode_gate     vdd              vdd  sg13_lv_pmos w=1u l=5.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ length balances mirror and cascode margins at ss_cold

* output a
xm_oa0       drain_a          mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ separate units average their mismatch
xm_oa1       drain_a          mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ separate units average their mismatch
xm_oa2       drain_a          mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ separate units average their mismatch
xm_oac0      out_a            cascode_gate     drain_a          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, weak inversion for headroom
xm_oac1      out_a            cascode_gate     drain_a          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, weak inversion for headroom
xm_oac2      out_a            cascode_gate     drain_a          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, weak inversion for headroom

* output b
xm_ob0       drain_b          mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ separate units average their mismatch
xm_ob1       drain_b          mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ separate units average their mismatch
xm_ob2       drain_b          mirror_gate      vdd              vdd  sg13_lv_pmos w=10u l=14u ng=1 ad=3p as=3p pd=20.6u ps=20.6u  $ separate units average their mismatch
xm_obc0      out_b            cascode_gate     drain_b          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, weak inversion for headroom
xm_obc1      out_b            cascode_gate     drain_b          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, weak inversion for headroom
xm_obc2      out_b            cascode_gate     drain_b          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, weak inversion for headroom

* ======================================================================
* Chop
* ======================================================================

* driver
xm_chop_n      chop_b           chop             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, the logic sees four gates
xm_chop_p      chop_b           chop             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges

* break-before-make, interlocked as in the unit
xm_straight_p  gate_straight    chop_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ releases the straight paths as chop rises
xm_straight_na gate_straight    chop_b           gate_straight_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ straight paths wait for crossed off
xm_straight_nb gate_straight_stack gate_crossed     vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_crossed_p   gate_crossed     chop             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ releases the crossed paths as chop falls
xm_crossed_na  gate_crossed     chop             gate_crossed_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ crossed paths wait for straight off
xm_crossed_nb  gate_crossed_stack gate_straight    vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series

* switches
xm_ch_aa       out_a            gate_straight    force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_ch_bb       out_b            gate_straight    force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_ch_ab       out_a            gate_crossed     force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_ch_ba       out_b            gate_crossed     force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold

* ======================================================================
* Hold
* ======================================================================

xm_hold1n    hold_inv         hold             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_hold1p    hold_inv         hold             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_hold2n    hold_buf         hold_inv         vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, drives two switch gates
xm_hold2p    hold_buf         hold_inv         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges

* One hold switch on each side, so both held nodes see the same injection.
xm_hold_an   select_a         hold_inv         sense_a          vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, little charge on the held node
xm_hold_ap   select_a         hold_buf         sense_a          vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ equal to the NMOS, opposite charges cancel
xm_hold_bn   select_b         hold_inv         sense_b          vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ matches side A
xm_hold_bp   select_b         hold_buf         sense_b          vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ matches side A

xc_hold_a    sense_a          vss              cap_cmim w=16u l=16u  $ 0.38 pF, held step under 0.5 mV
xc_hold_b    sense_b          vss              cap_cmim w=16u l=16u  $ matches xc_hold_a

* ======================================================================
* Units
* ======================================================================

xunit0         vdd vss sel0 force_a force_b select_a select_b pair_unit
xunit1         vdd vss sel1 force_a force_b select_a select_b pair_unit
xunit2         vdd vss sel2 force_a force_b select_a select_b pair_unit
xunit3         vdd vss sel3 force_a force_b select_a select_b pair_unit
xunit4         vdd vss sel4 force_a force_b select_a select_b pair_unit
xunit5         vdd vss sel5 force_a force_b select_a select_b pair_unit
xunit6         vdd vss sel6 force_a force_b select_a select_b pair_unit
xunit7         vdd vss sel7 force_a force_b select_a select_b pair_unit
xunit8         vdd vss sel8 force_a force_b select_a select_b pair_unit

.ends pair
