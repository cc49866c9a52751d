* Fentherm untrimmed spread: the frequency ratio at 27 C under mismatch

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

* Start from the settled operating point, as in the fref bench
.ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0

.control
save clk_ref clk_ptat
tran 10n 6u 0 1n
set wr_singlescale
wrdata clocks.txt clk_ref clk_ptat
.endc

.end
