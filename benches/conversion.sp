conversion: one full conversion of the whole macro

.param step_bound=0.1n
.include benches/conversion.inc
.end
