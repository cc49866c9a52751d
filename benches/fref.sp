* Fentherm reference ring frequency, whole analog core with loaded outputs

.include ../netlist/ref_gen.spice
.include ../netlist/fentherm_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref = 0.3

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 2k

xdut vdd 0 vref_in en clk_ref clk_ptat fentherm_analog
xbuf_ref clk_ref_buf clk_ref vdd 0 sg13g2_buf_1
xbuf_ptat clk_ptat_buf clk_ptat vdd 0 sg13g2_buf_1

* Twenty reference periods after 50 us, when every current has settled
.tran 2n 80u
.meas tran first when v(clk_ref) = {vdd / 2} rise = 1 td = 50u
.meas tran last when v(clk_ref) = {vdd / 2} rise = 21 td = 50u
.meas tran freq_mhz param = '20 / (last - first) / 1e6'

.end
