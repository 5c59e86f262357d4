current: average supply current of the whole macro while converting

.model loctherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loctherm_logic.vvp"] delay=200p
.model loctherm_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model loctherm_dac   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.param logic_high={vdd} start_stop=1.5u
.csparam vdd_logic={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 2                                 $ package and grid
csupply vdd    0   200p                              $ on-chip decoupling

.include benches/macro.inc

.control
set num_threads=1
save done error temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11
+ temp12 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ count12 count13 i(vsupply)
tran 0.5n 11u 0 0.1n
set conversion = 1
source $ROOT/benches/readout.ctl

* From the first settling time to done, logic bridges excluded
let t_begin = t_done - 159 * cycle_ref
meas tran supply_avg avg i(vsupply) from=$&t_begin to=$&t_done
let idd_ua = -1e6 * supply_avg
echo "error_flag = $&error_flag"
echo "idd_ua = $&idd_ua"
.endc
.end
