* ----------------------------------------------------------------------
* conversion.inc    one conversion of the whole macro at the corner
* ----------------------------------------------------------------------
* The deck sets step_bound, the largest time step of the run.

.model loctherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loctherm_logic.vvp"] delay=200p
.model loctherm_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model loctherm_dac   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.param logic_high={vdd} start_stop=1.5u
.csparam vdd_logic={vdd}
.csparam bound={step_bound}

vsupply supply 0 {vdd}
rsupply supply vdd 2                                 $ package and grid
csupply vdd    0   200p                              $ on-chip decoupling

.include benches/macro.inc

.control
set num_threads=1
save done error tdie i(vsupply) temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9
+ temp10 temp11 temp12 count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ count10 count11 count12 count13 start
tran 0.5n 10.0u 0 $&bound
rusage trantime tranpoints traniter
set conversion = 1
source $ROOT/benches/readout.ctl
meas tran die_c find v(tdie) at=$&t_result
let error_c = temp_c - die_c + 1000 * error_flag
let span = n2 - n1

* Supply current from the start to done
let t_start = -1
meas tran t_start when v(start)=$&threshold rise=1
if t_start < 0 or t_start > t_done
  echo "conversion: no start edge before done"
  quit 1
end
let supply_avg = 0
meas tran supply_avg avg i(vsupply) from=$&t_start to=$&t_done
if supply_avg = 0
  echo "conversion: no supply current"
  quit 1
end
let idd_ua = -1e6 * supply_avg

echo "code = $&code"
echo "n1 = $&n1"
echo "n2 = $&n2"
echo "n3 = $&n3"
echo "span_steps = $&span"
echo "error_flag = $&error_flag"
echo "idd_ua = $&idd_ua"
echo "error_c = $&error_c"
.endc
