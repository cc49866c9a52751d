* Fentherm generators alone, each output into its ring bias through a probe

.include ../netlist/ref_gen.spice

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_drive en 2k

xptat vdd 0 en bp bpc iptat ptat_core
xref vdd 0 en vref_in bp bpc iref ref_gen
vprobe_ptat iptat iptat_bias 0
vprobe_ref iref iref_bias 0
xbias_ptat vdd 0 en iptat_bias bpp bnp ring_bias
xbias_ref vdd 0 en iref_bias bpr bnr ring_bias

* wire loads as in fentherm_analog
xwbp bp 0 cparasitic C=10f
xwbpc bpc 0 cparasitic C=10f
xwip iptat 0 cparasitic C=8f
xwir iref 0 cparasitic C=8f

* one rppd unit of the resistor strings, at the drop across a unit of R_R
* The unit gives the model's currents their shape in temperature. Each generator's
* gain is fitted against it, so its bias and size drop out of the model's currents.
vunit unit 0 {vref / 21}
xunit unit 0 0 rppd w=0.5e-6 l=68e-6 b=0 m=1
