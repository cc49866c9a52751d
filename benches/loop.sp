* Fentherm reference loop: loop gain and phase margin by double injection

.include ../netlist/ref_gen.spice

.param vref = 0.3

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ven en 0 {vdd}

* generators, each loaded by its ring bias
xptat vdd 0 en bp bpc iptat ptat_core
xbias_ptat vdd 0 en iptat bpp bnp ring_bias
xref vdd 0 en vref_in bp bpc iref ref_gen
xbias_ref vdd 0 en iref bpr bnr ring_bias

* current injection beside the probe source vloop inside ref_gen
iinjection 0 xref.fb dc 0 ac 0

.control
* voltage injection
alter @v.xref.vloop[acmag] = 1
ac dec 20 1 100meg
let voltage_ratio = -v(xref.vr) / v(xref.fb)

* current injection
alter @v.xref.vloop[acmag] = 0
alter @iinjection[acmag] = 1
ac dec 20 1 100meg
let into_driver = i(v.xref.vloop)
let current_ratio = -into_driver / (1 - into_driver)

* Middlebrook's combination of the two
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac unity_gain_hz when gain_db = 0 fall = 1
meas ac phase_at_unity find phase_deg when gain_db = 0 fall = 1
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_khz = unity_gain_hz / 1e3
let dc_gain_db = gain_db[0]
echo phase_margin_deg = $&phase_margin_deg
echo unity_gain_khz = $&unity_gain_khz
echo dc_loop_gain_db = $&dc_gain_db
.endc

.end
