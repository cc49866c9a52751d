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
xbias_ref vdd 0 en iref bpr bnr ring_bias

* ref_gen with its feedback wire opened for the probe
xref vdd 0 en vref_in bp bpc iref fb vr ref_gen_loop
vprobe fb vr dc 0 ac 0
iinjection 0 fb dc 0 ac 0

.control
* Operating point
* Newton, gmin and source stepping are skipped. Every operating point below, the AC
* runs' included, is the end of a 100 us transient from zero with the supply and en
* up, which is a start-up of the circuit. A plain op may land on the core's zero
* state or fail at slow_cold, and ngspice then quietly falls back to a 10 us
* transient that has not settled.
* At a 100 ns step the transient stopped on 'timestep too small' at slow_cold.
optran 0 0 0 50n 100u 0
op
let vr_op = v(vr)
let g_op = v(xref.g)
let bp_op = v(bp)
let vr_error_mv = 1e3 * (vr_op - v(vref_in))
echo vr_error_mv = $&vr_error_mv

* Settling check
* A transient started from that operating point must stay on it.
tran 100n 20u
let g_drift_mv = 1e3 * maximum(abs(v(xref.g) - op1.g_op))
let vr_drift_mv = 1e3 * maximum(abs(v(vr) - op1.vr_op))
let bp_drift_mv = 1e3 * maximum(abs(v(bp) - op1.bp_op))
echo g_drift_mv = $&g_drift_mv
echo vr_drift_mv = $&vr_drift_mv
echo bp_drift_mv = $&bp_drift_mv
let settled = g_drift_mv lt 1 and vr_drift_mv lt 1 and bp_drift_mv lt 1 and abs(op1.vr_error_mv) lt 10

* Voltage injection
alter @vprobe[acmag] = 1
ac dec 20 1 100meg
let voltage_ratio = -v(vr) / v(fb)

* Current injection
alter @vprobe[acmag] = 0
alter @iinjection[acmag] = 1
ac dec 20 1 100meg
let into_driver = i(vprobe)
let current_ratio = -into_driver / (1 - into_driver)

* Middlebrook's combination of the two
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
wrdata loop_gain.txt gain_db phase_deg
let dc_loop_gain_db = gain_db[0]
echo dc_loop_gain_db = $&dc_loop_gain_db
meas ac unity_gain_hz when gain_db = 0 fall = 1
meas ac phase_at_unity find phase_deg when gain_db = 0 fall = 1
let unity_gain_khz = unity_gain_hz / 1e3
echo unity_gain_khz = $&unity_gain_khz

* The margin is printed only from a settled operating point with 30 dB of DC loop
* gain, so the row fails without it.
if tran1.settled and dc_loop_gain_db ge 30
  let phase_margin_deg = 180 + phase_at_unity
  echo phase_margin_deg = $&phase_margin_deg
else
  echo loop: no phase margin, the operating point has not settled or the DC loop gain is under 30 dB
end
rusage time
.endc

.end
