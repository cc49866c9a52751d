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
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 2k

xdut vdd 0 vref_in en clk_ref clk_ptat fentherm_analog
xbuf_ref clk_ref_buf clk_ref vdd_digital 0 sg13g2_buf_1
xbuf_ptat clk_ptat_buf clk_ptat vdd_digital 0 sg13g2_buf_1

* Average over 30 us, about 40 reference periods, once the currents have settled
.tran 2n 80u
.meas tran supply_current avg i(vsupply) from = 50u to = 80u
.meas tran analog_uw param = '-supply_current * vdd * 1e6'

.end
