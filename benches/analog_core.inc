* Fentherm analog core on the bench: supply and reference through their source
* resistances, enable through a driver's resistance, each ring output into a
* standard-cell inverter as the controller's input
*
* The inverter stands for the controller's input pin. sg13g2_buf_1 served before,
* but its inner node has no wire load and stopped ngspice with a timestep too small.

.include ../netlist/ref_gen.spice
.include ../netlist/fentherm_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ren en_drive en 2k

* The load inverters have a supply of their own, so that the analog core's supply
* current is the core's alone.
vbuffers vdd_buffers 0 {vdd}

xdut vdd 0 vref_in en clk_ref clk_ptat fentherm_analog
xload_ref clk_ref_in clk_ref vdd_buffers 0 sg13g2_inv_1
xload_ptat clk_ptat_in clk_ptat vdd_buffers 0 sg13g2_inv_1
cload_ref clk_ref_in 0 5f
cload_ptat clk_ptat_in 0 5f
