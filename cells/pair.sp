* ----------------------------------------------------------------------
* pair.sp    1:8 npn13G2 pair with DEM, chop and hold
* ----------------------------------------------------------------------

.subckt pair vdd vss pbias nbias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ hold chop sense_a sense_b

* ======================================================================
* Cascoded mirror
* ======================================================================

* Reference: the drop across xr_casc sets the mirror devices' drain
* voltage, so the cascodes need no bias branch of their own.
xm_sink      cascode_gate     nbias            vss              vss  sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ NMOS unit of the bias, about 1.3 uA
xr_casc      mirror_gate      cascode_gate     vss              rppd w=0.5u l=300u  $ I*R, 0.15 V across the mirror devices at tt
xm_ref0      mirror_ref       mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ mirror unit, weak inversion for headroom
xm_ref1      mirror_ref       mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ mirror unit, weak inversion for headroom
xm_refc0     mirror_gate      cascode_gate     mirror_ref       vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ cascode unit, same density as the outputs
xm_refc1     mirror_gate      cascode_gate     mirror_ref       vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ cascode unit, same density as the outputs

* output a
xm_oa0       drain_a          mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ separate units average their mismatch
xm_oa1       drain_a          mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ separate units average their mismatch
xm_oa2       drain_a          mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ separate units average their mismatch
xm_oac0      out_a            cascode_gate     drain_a          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 3 units, 1.5x the reference
xm_oac1      out_a            cascode_gate     drain_a          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 3 units, 1.5x the reference
xm_oac2      out_a            cascode_gate     drain_a          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 3 units, 1.5x the reference

* output b
xm_ob0       drain_b          mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ separate units average their mismatch
xm_ob1       drain_b          mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ separate units average their mismatch
xm_ob2       drain_b          mirror_gate      vdd              vdd  sg13_lv_pmos w=16u l=2u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ separate units average their mismatch
xm_obc0      out_b            cascode_gate     drain_b          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 3 units, 1.5x the reference
xm_obc1      out_b            cascode_gate     drain_b          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 3 units, 1.5x the reference
xm_obc2      out_b            cascode_gate     drain_b          vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 3 units, 1.5x the reference

* ======================================================================
* Chop
* ======================================================================

* drivers
xm_chop1n    chop_b           chop             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_chop1p    chop_b           chop             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_chop2n    chop_buf         chop_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, drives one NAND
xm_chop2p    chop_buf         chop_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges

* break-before-make
xm_straight_na gate_straight    chop_b           gate_straight_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ straight paths on while chop is low
xm_straight_nb gate_straight_stack gate_crossed     vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_straight_pa gate_straight    chop_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_straight_pb gate_straight    gate_crossed     vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_crossed_na gate_crossed     chop_buf         gate_crossed_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ crossed paths on while chop is high
xm_crossed_nb gate_crossed_stack gate_straight    vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_crossed_pa gate_crossed     chop_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_crossed_pb gate_crossed     gate_straight    vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS

* switches
xm_ch_aa     out_a            gate_straight    force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_ch_bb     out_b            gate_straight    force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_ch_ab     out_a            gate_crossed     force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_ch_ba     out_b            gate_crossed     force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold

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

* Self-heating is off (selft=0). At 0.5 uA a device it is negligible, and the
* thermal node of the model stalls the solver at low current.

* unit 0
xq0_0        unit0            unit0            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq0_1        unit0            unit0            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq0_2        unit0            unit0            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq0_3        unit0            unit0            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel0_1n   sel0_b           sel0             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel0_1p   sel0_b           sel0             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel0_2n   sel0_buf         sel0_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel0_2p   sel0_buf         sel0_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a0_na force_a0_b       sel0_buf         force_a0_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a0_nb force_a0_b_stack force_b0_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a0_pa force_a0_b       sel0_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a0_pb force_a0_b       force_b0_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b0_na force_b0_b       sel0_b           force_b0_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b0_nb force_b0_b_stack force_a0_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b0_pa force_b0_b       sel0_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b0_pb force_b0_b       force_a0_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa0       unit0            force_a0_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb0       unit0            force_b0_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa0n      unit0            sel0_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa0p      unit0            sel0_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb0n      unit0            sel0_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb0p      unit0            sel0_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 1
xq1_0        unit1            unit1            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq1_1        unit1            unit1            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq1_2        unit1            unit1            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq1_3        unit1            unit1            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel1_1n   sel1_b           sel1             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel1_1p   sel1_b           sel1             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel1_2n   sel1_buf         sel1_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel1_2p   sel1_buf         sel1_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a1_na force_a1_b       sel1_buf         force_a1_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a1_nb force_a1_b_stack force_b1_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a1_pa force_a1_b       sel1_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a1_pb force_a1_b       force_b1_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b1_na force_b1_b       sel1_b           force_b1_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b1_nb force_b1_b_stack force_a1_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b1_pa force_b1_b       sel1_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b1_pb force_b1_b       force_a1_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa1       unit1            force_a1_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb1       unit1            force_b1_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa1n      unit1            sel1_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa1p      unit1            sel1_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb1n      unit1            sel1_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb1p      unit1            sel1_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 2
xq2_0        unit2            unit2            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq2_1        unit2            unit2            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq2_2        unit2            unit2            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq2_3        unit2            unit2            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel2_1n   sel2_b           sel2             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel2_1p   sel2_b           sel2             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel2_2n   sel2_buf         sel2_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel2_2p   sel2_buf         sel2_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a2_na force_a2_b       sel2_buf         force_a2_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a2_nb force_a2_b_stack force_b2_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a2_pa force_a2_b       sel2_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a2_pb force_a2_b       force_b2_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b2_na force_b2_b       sel2_b           force_b2_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b2_nb force_b2_b_stack force_a2_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b2_pa force_b2_b       sel2_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b2_pb force_b2_b       force_a2_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa2       unit2            force_a2_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb2       unit2            force_b2_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa2n      unit2            sel2_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa2p      unit2            sel2_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb2n      unit2            sel2_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb2p      unit2            sel2_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 3
xq3_0        unit3            unit3            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq3_1        unit3            unit3            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq3_2        unit3            unit3            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq3_3        unit3            unit3            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel3_1n   sel3_b           sel3             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel3_1p   sel3_b           sel3             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel3_2n   sel3_buf         sel3_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel3_2p   sel3_buf         sel3_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a3_na force_a3_b       sel3_buf         force_a3_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a3_nb force_a3_b_stack force_b3_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a3_pa force_a3_b       sel3_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a3_pb force_a3_b       force_b3_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b3_na force_b3_b       sel3_b           force_b3_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b3_nb force_b3_b_stack force_a3_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b3_pa force_b3_b       sel3_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b3_pb force_b3_b       force_a3_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa3       unit3            force_a3_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb3       unit3            force_b3_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa3n      unit3            sel3_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa3p      unit3            sel3_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb3n      unit3            sel3_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb3p      unit3            sel3_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 4
xq4_0        unit4            unit4            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq4_1        unit4            unit4            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq4_2        unit4            unit4            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq4_3        unit4            unit4            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel4_1n   sel4_b           sel4             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel4_1p   sel4_b           sel4             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel4_2n   sel4_buf         sel4_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel4_2p   sel4_buf         sel4_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a4_na force_a4_b       sel4_buf         force_a4_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a4_nb force_a4_b_stack force_b4_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a4_pa force_a4_b       sel4_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a4_pb force_a4_b       force_b4_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b4_na force_b4_b       sel4_b           force_b4_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b4_nb force_b4_b_stack force_a4_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b4_pa force_b4_b       sel4_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b4_pb force_b4_b       force_a4_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa4       unit4            force_a4_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb4       unit4            force_b4_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa4n      unit4            sel4_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa4p      unit4            sel4_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb4n      unit4            sel4_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb4p      unit4            sel4_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 5
xq5_0        unit5            unit5            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq5_1        unit5            unit5            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq5_2        unit5            unit5            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq5_3        unit5            unit5            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel5_1n   sel5_b           sel5             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel5_1p   sel5_b           sel5             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel5_2n   sel5_buf         sel5_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel5_2p   sel5_buf         sel5_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a5_na force_a5_b       sel5_buf         force_a5_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a5_nb force_a5_b_stack force_b5_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a5_pa force_a5_b       sel5_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a5_pb force_a5_b       force_b5_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b5_na force_b5_b       sel5_b           force_b5_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b5_nb force_b5_b_stack force_a5_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b5_pa force_b5_b       sel5_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b5_pb force_b5_b       force_a5_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa5       unit5            force_a5_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb5       unit5            force_b5_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa5n      unit5            sel5_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa5p      unit5            sel5_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb5n      unit5            sel5_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb5p      unit5            sel5_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 6
xq6_0        unit6            unit6            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq6_1        unit6            unit6            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq6_2        unit6            unit6            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq6_3        unit6            unit6            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel6_1n   sel6_b           sel6             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel6_1p   sel6_b           sel6             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel6_2n   sel6_buf         sel6_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel6_2p   sel6_buf         sel6_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a6_na force_a6_b       sel6_buf         force_a6_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a6_nb force_a6_b_stack force_b6_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a6_pa force_a6_b       sel6_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a6_pb force_a6_b       force_b6_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b6_na force_b6_b       sel6_b           force_b6_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b6_nb force_b6_b_stack force_a6_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b6_pa force_b6_b       sel6_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b6_pb force_b6_b       force_a6_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa6       unit6            force_a6_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb6       unit6            force_b6_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa6n      unit6            sel6_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa6p      unit6            sel6_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb6n      unit6            sel6_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb6p      unit6            sel6_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 7
xq7_0        unit7            unit7            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq7_1        unit7            unit7            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq7_2        unit7            unit7            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq7_3        unit7            unit7            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel7_1n   sel7_b           sel7             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel7_1p   sel7_b           sel7             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel7_2n   sel7_buf         sel7_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel7_2p   sel7_buf         sel7_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a7_na force_a7_b       sel7_buf         force_a7_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a7_nb force_a7_b_stack force_b7_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a7_pa force_a7_b       sel7_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a7_pb force_a7_b       force_b7_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b7_na force_b7_b       sel7_b           force_b7_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b7_nb force_b7_b_stack force_a7_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b7_pa force_b7_b       sel7_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b7_pb force_b7_b       force_a7_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa7       unit7            force_a7_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb7       unit7            force_b7_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa7n      unit7            sel7_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa7p      unit7            sel7_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb7n      unit7            sel7_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb7p      unit7            sel7_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

* unit 8
xq8_0        unit8            unit8            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq8_1        unit8            unit8            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq8_2        unit8            unit8            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xq8_3        unit8            unit8            vss              vss  npn13G2 Nx=1 selft=0  $ one of four separate instances, own mismatch
xm_sel8_1n   sel8_b           sel8             vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one gate load for the logic
xm_sel8_1p   sel8_b           sel8             vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_sel8_2n   sel8_buf         sel8_b           vss              vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u  $ small, one NAND and two switch gates
xm_sel8_2p   sel8_buf         sel8_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x for balanced edges
xm_force_a8_na force_a8_b       sel8_buf         force_a8_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force A gate, waits for B off
xm_force_a8_nb force_a8_b_stack force_b8_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_a8_pa force_a8_b       sel8_buf         vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_a8_pb force_a8_b       force_b8_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b8_na force_b8_b       sel8_b           force_b8_b_stack vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ force B gate, waits for A off
xm_force_b8_nb force_b8_b_stack force_a8_b       vss              vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ 2x, two in series
xm_force_b8_pa force_b8_b       sel8_b           vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_force_b8_pb force_b8_b       force_a8_b       vdd              vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ matches the series NMOS
xm_fa8       unit8            force_a8_b       force_a          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_fb8       unit8            force_b8_b       force_b          vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ wide, about 5 mV at 2 uA in ss_cold
xm_sa8n      unit8            sel8_buf         select_a         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sa8p      unit8            sel8_b           select_a         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb8n      unit8            sel8_b           select_b         vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold
xm_sb8p      unit8            sel8_buf         select_b         vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ carries no current, sized for recovery after hold

.ends pair
