* Fentherm analog power while converting

.include ../netlist/ref_gen.spice
.include ../netlist/fentherm_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref = 0.3

* The buffers that stand for the controller inputs have a supply of their own, so
* that only the analog core is counted.
vsupply supply 0 {vdd}
rsupply supply vdd 2
vdigital vdd_digital 0 {vdd}
vreference reference 0 {vref}
rreference reference vref_in 10k
ven en_drive 0 {vdd}
ren en_drive en 2k

xdut vdd 0 vref_in en clk_ref clk_ptat fentherm_analog
xbuf_ref clk_ref_buf clk_ref vdd_digital 0 sg13g2_buf_1
xbuf_ptat clk_ptat_buf clk_ptat vdd_digital 0 sg13g2_buf_1

* Start from the settled operating point, as in the fref bench
.ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0

* average over six reference periods
.control
save clk_ref supply i(vsupply)
tran 10n 8.5u 0 1n
let half = v(supply)[0] / 2
meas tran first when v(clk_ref) = $&half rise = 2
meas tran last when v(clk_ref) = $&half rise = 8
meas tran supply_current avg i(vsupply) from = $&first to = $&last
let analog_uw = -supply_current * v(supply)[0] * 1e6
echo analog_uw = $&analog_uw
.endc

.end
