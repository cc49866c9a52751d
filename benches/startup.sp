* Fentherm start-up: both generator currents after a 10 us supply ramp and enable

.include ../netlist/ref_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref = 0.3

* supply with the board's decoupling
* Behind 2 Ohm alone, vdd is a node with a picosecond time constant, which the
* trapezoidal rule does not damp, and runs stopped there with a timestep too small.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 2
csupply vdd 0 10n
vreference reference 0 {vref}
rreference reference vref_in 10k
* en rises in 10 ns, a slow controller output. A 1 ns edge into every enable gate
* at once stopped ngspice with a timestep too small at fast_hot 125 C.
ven en_drive 0 pwl(0 0 12u 0 12.01u {vdd})
ren en_drive en 2k

* The analog core as in fentherm_analog, with a probe in each generator output.
* The rings run from en, because their kickback on bp and bn is part of the settling.
xptat vdd 0 en bp bpc iptat ptat_core
xref vdd 0 en vref_in bp bpc iref ref_gen
vprobe_ptat iptat iptat_bias 0
vprobe_ref iref iref_bias 0
xbias_ptat vdd 0 en iptat_bias bpp bnp ring_bias
xring_ptat vdd 0 en bpp bnp clk_ptat ring5
xbias_ref vdd 0 en iref_bias bpr bnr ring_bias
xring_ref vdd 0 en bpr bnr clk_ref ring5
* each ring output into a standard-cell inverter as the controller's input
* The load inverters have a supply of their own, as in analog_core.inc.
vbuffers vdd_buffers 0 pwl(0 0 10u {vdd})
xload_ref clk_ref_in clk_ref vdd_buffers 0 sg13g2_inv_1
xload_ptat clk_ptat_in clk_ptat vdd_buffers 0 sg13g2_inv_1
cload_ref clk_ref_in 0 5f
cload_ptat clk_ptat_in 0 5f

* The settling is judged on a 2 us average, which a relative tolerance of 1e-3
* resolves. Gear, because the trapezoidal rule stopped on vdd with a timestep too
* small at ss 1.08 V with bcs passives (doc/failures/ring-timestep.md).
.options method=gear reltol=1e-3

.control
save i(vprobe_ptat) i(vprobe_ref) xptat.st
tran 10n 80u

set wr_singlescale
wrdata currents.txt i(vprobe_ptat) i(vprobe_ref) v(xptat.st)
rusage time
.endc

.end
