* Fentherm analog core on the bench: supply and reference through their source
* resistances, enable through a driver's resistance, ring outputs into standard cells

.include ../netlist/ref_gen.spice
.include ../netlist/fentherm_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ren en_drive en 2k

xdut vdd 0 vref_in en clk_ref clk_ptat fentherm_analog
xbuf_ref clk_ref_buf clk_ref vdd_buffers 0 sg13g2_buf_1
xbuf_ptat clk_ptat_buf clk_ptat vdd_buffers 0 sg13g2_buf_1
