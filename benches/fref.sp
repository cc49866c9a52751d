* Fentherm reference ring frequency, whole analog core with loaded outputs

.include ../netlist/ref_gen.spice
.include ../netlist/fentherm_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref = 0.3

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ven en_drive 0 {vdd}
ren en_drive en 2k

xdut vdd 0 vref_in en clk_ref clk_ptat fentherm_analog
xbuf_ref clk_ref_buf clk_ref vdd 0 sg13g2_buf_1
xbuf_ptat clk_ptat_buf clk_ptat vdd 0 sg13g2_buf_1

* The run starts from the settled operating point with en high, and the .ic kicks
* each ring out of its balanced DC state. The 1 ns step limit keeps the kit's
* models from stopping with a timestep too small on the ring edges.
.ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0

* six reference periods after the first
.tran 10n 8.5u 0 1n
.meas tran first when v(clk_ref) = {vdd / 2} rise = 2
.meas tran last when v(clk_ref) = {vdd / 2} rise = 8
.meas tran freq_mhz param = '6 / (last - first) / 1e6'

.end
