* Fentherm reference ring frequency, whole analog core with loaded outputs

.include analog_core.inc
.param vref = 0.3

ven en_drive 0 {vdd}

* The run starts from the settled operating point with en high, and the .ic kicks
* each ring out of its balanced DC state.
.ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0

* six reference periods after the first, long enough for a ring at 0.8 MHz
.tran 10n 11u 0 5n
.meas tran first when v(clk_ref) = {vdd / 2} rise = 2
.meas tran last when v(clk_ref) = {vdd / 2} rise = 8
.meas tran freq_mhz param = '6 / (last - first) / 1e6'

.end
