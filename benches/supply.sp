supply: two conversions across a supply step from 1.08 to 1.32 V

* The logic levels sit at the top of the supply range so that every
* driver input is a clean level at both supplies.
.model loctherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loctherm_logic.vvp"] delay=200p
.model loctherm_adc   adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
.model loctherm_dac   dac_bridge out_low=0 out_high=1.32 t_rise=100p t_fall=100p
.param logic_high=1.2 start_stop=12u
.csparam vdd_logic=1.2

* Step in the first conversion's solve time, ahead of the second one's settling
vsupply supply 0 pwl(0 1.08 10.1u 1.08 10.2u 1.32)
rsupply supply vdd 2                                 $ package and grid
csupply vdd    0   200p                              $ on-chip decoupling

.include benches/macro.inc

.control
set num_threads=1
save done error temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11
+ temp12 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
+ count12 count13 vdd
tran 0.5n 21.2u 0 0.1n
set conversion = 1
source $ROOT/benches/readout.ctl
let code_low = code
let flag_low = error_flag
meas tran vdd_low find v(vdd) at=$&t_done
set conversion = 2
source $ROOT/benches/readout.ctl
let code_high = code
meas tran vdd_high find v(vdd) at=$&t_done
let code_change_c = (code_high - code_low) / 16 + 1000 * (error_flag + flag_low)
echo "code_low = $&code_low"
echo "code_high = $&code_high"
echo "code_change_c = $&code_change_c"
.endc
.end
