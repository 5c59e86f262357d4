conversion_fine: the conversion with its time step bound halved

.param step_bound=0.05n
.include benches/conversion.inc
.end
