* ----------------------------------------------------------------------
* macro.inc    clock, references and host pins of the whole macro
* ----------------------------------------------------------------------
* The deck supplies node vdd through its own source and sets start_stop,
* the time at which the host lowers start.

.include cells/vtoi.sp
.include cells/loctherm.sp

* ======================================================================
* Clock and references
* ======================================================================

vclock  clock_src 0 pulse(0 {logic_high} 20n 200p 200p 31.05n 62.5n)
rclock  clock_src clk_ref 50

vcm     cm_src 0 0.500
vlo     lo_src 0 0.540
vhi     hi_src 0 0.572
rcm     cm_src ref_cm 100
rlo     lo_src ref_lo 100
rhi     hi_src ref_hi 100

* ======================================================================
* Host pins
* ======================================================================

ven    en_src    0 {logic_high}
vreset reset_src 0 pwl(0 0 100n 0 100.2n {logic_high})
vstart start_src 0 pwl(0 0 200n 0 200.2n {logic_high} {start_stop} {logic_high} {start_stop + 0.2n} 0)
ren    en_src    en      1k
rreset reset_src rst_n   1k
rstart start_src start   1k

xdut vdd 0 clk_ref rst_n en start ref_lo ref_hi ref_cm
+ temp0 temp1 temp2 temp3 temp4 temp5 temp6 temp7 temp8 temp9 temp10 temp11 temp12
+ done error
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
+ loctherm

* Die temperature as a node
btemp tdie 0 v=temper
