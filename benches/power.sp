* Fentherm analog power while converting

.include analog_core.inc
.param vref = 0.3

ven en_drive 0 {vdd}

* Start from the settled operating point, as in the fref bench
.ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0

* average over six reference periods
.control
save clk_ref supply i(vsupply)
tran 10n 11u 0 5n
let half = v(supply)[0] / 2
meas tran first when v(clk_ref) = $&half rise = 2
meas tran last when v(clk_ref) = $&half rise = 8
meas tran supply_current avg i(vsupply) from = $&first to = $&last
let analog_uw = -supply_current * v(supply)[0] * 1e6
echo analog_uw = $&analog_uw
.endc

.end
