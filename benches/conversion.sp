conversion: one full conversion of the whole macro

* ======================================================================
* Logic in d_cosim
* ======================================================================

.model loctherm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loctherm_logic.vvp"]
.model loctherm_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model loctherm_dac   dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.include cells/vtoi.sp
.include cells/loctherm.sp

* ======================================================================
* Supply, clock and references
* ======================================================================

vsupply supply 0 {vdd}
rsupply supply vdd 2                                 $ package and grid
csupply vdd    0   200p                              $ on-chip decoupling

vclock  clock_src 0 pulse(0 {vdd} 20n 200p 200p 31.05n 62.5n)
rclock  clock_src clk_ref 50

vcm     cm_src 0 0.600
vlo     lo_src 0 0.640
vhi     hi_src 0 0.672
rcm     cm_src ref_cm 100
rlo     lo_src ref_lo 100
rhi     hi_src ref_hi 100

* ======================================================================
* Host pins
* ======================================================================

ven    en_src    0 {vdd}
vreset reset_src 0 pwl(0 0 100n 0 100.2n {vdd})
vstart start_src 0 pwl(0 0 500n 0 500.2n {vdd} 1500n {vdd} 1500.2n 0)
ren    en_src    en      1k
rreset reset_src rst_n   1k
rstart start_src start   1k

xdut vdd 0 clk_ref rst_n en start ref_lo ref_hi ref_cm
+ temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11 temp12
+ done error
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
+ loctherm

.csparam vdd_logic={vdd}

* Die temperature as a node
btemp tdie 0 v=temper

.control
set num_threads=1
save done error tdie temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11 temp12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
+ xdut.ictl
tran 0.1n 11u

set conversion = 1
source benches/readout.ctl
meas tran die_c find v(tdie) at=$&t_result
let error_c = temp_c - die_c + 1000 * error_flag
let span = n2 - n1
echo "code = $&code"
echo "n1 = $&n1"
echo "n2 = $&n2"
echo "n3 = $&n3"
echo "span_steps = $&span"
echo "error_flag = $&error_flag"
echo "error_c = $&error_c"
.endc
.end
