* Fentherm ring sweep at half the step limit and a tenth of the tolerance
* The later .param and .options lines override those of the included deck, which
* ngspice finds on the project's source path.

.include benches/ring_sweep.sp
.param step_scale = 0.5
.options reltol=1e-7

.end
