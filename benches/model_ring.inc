* Fentherm ring alone: one ring bias and ring, fed with a current from its own supply

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
vcurrent vdd_current 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
ven en 0 pwl(0 0 0.5u 0 0.51u {vdd})
ibias vdd_current iin dc 0.4u

xbias vdd 0 en iin bp bn ring_bias
xring vdd 0 en bp bn out ring5

* loads as in fentherm_analog and on the bench of the whole core
xwiin iin 0 cparasitic C=8f
xwout out 0 cparasitic C=10f
xload out_in out vdd_buffer 0 sg13g2_inv_1
cload out_in 0 5f
