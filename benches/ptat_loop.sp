* Fentherm PTAT core loop: phase margin at MA's gate and the inner loop through MU

.include ../netlist/ref_gen.spice
.include ../build/xschem/ptat_core_loop.spice

.param vref = 0.3

vsupply supply 0 {vdd}
rsupply supply vdd 2
vreference reference 0 {vref}
rreference reference vref_in 10k
ven en 0 {vdd}

* ptat_core_loop is ptat_core from the same device table with the gates of MA, MU and
* MUA on ports, so the probes below sit in the bench and the product cell keeps its wires.
xptat vdd 0 en bp bpc iptat y4 ma mu ptat_core_loop
vprobe_a ma y4 dc 0 ac 0
iinjection_a 0 ma dc 0 ac 0
vprobe_u mu bpc dc 0 ac 0

* loads as in fentherm_analog
xref vdd 0 en vref_in bp bpc iref ref_gen
xbias_ptat vdd 0 en iptat bpp bnp ring_bias
xbias_ref vdd 0 en iref bpr bnr ring_bias

.control
* Operating point
* As in the reference loop bench, every operating point is the end of a 100 us
* transient from zero with the supply and en up, never Newton or stepping.
optran 0 0 0 50n 100u 0
op
let n4_op = v(xptat.n4)
let y4_op = v(y4)
let bp_op = v(bp)
echo n4_v = $&n4_op
echo y4_v = $&y4_op
let ptat_current_ua = abs(@n.xptat.xrp1.nr1[ibody]) * 1e6
echo ptat_current_ua = $&ptat_current_ua

* Settling check
tran 100n 20u
let n4_drift_mv = 1e3 * maximum(abs(v(xptat.n4) - op1.n4_op))
let y4_drift_mv = 1e3 * maximum(abs(v(y4) - op1.y4_op))
let bp_drift_mv = 1e3 * maximum(abs(v(bp) - op1.bp_op))
echo n4_drift_mv = $&n4_drift_mv
echo y4_drift_mv = $&y4_drift_mv
echo bp_drift_mv = $&bp_drift_mv
let settled = n4_drift_mv lt 1 and y4_drift_mv lt 1 and bp_drift_mv lt 1

* Voltage injection at MA's gate
alter @vprobe_a[acmag] = 1
ac dec 20 1 100meg
let voltage_ratio = -v(y4) / v(ma)

* Current injection at MA's gate
alter @vprobe_a[acmag] = 0
alter @iinjection_a[acmag] = 1
ac dec 20 1 100meg
let into_driver = i(vprobe_a)
let current_ratio = -into_driver / (1 - into_driver)

* Voltage injection at MU's gate
alter @iinjection_a[acmag] = 0
alter @vprobe_u[acmag] = 1
ac dec 20 1 100meg

* Inner loop with the outer one open
* The gates of MA and MU draw no current at low frequency, so the two voltage
* injections give the transfer matrix from (ma, mu) to (y4, bpc) with both loops
* open. Its mu to bpc term is the loop through MU with MA's gate held, and it must
* stay under 1, or the outer loop holds a right half plane pole and its margin is
* only conditional.
let determinant = ac1.v(ma) * v(mu) - v(ma) * ac1.v(mu)
let inner = (ac1.v(ma) * v(bpc) - v(ma) * ac1.v(bpc)) / determinant
let inner_loop_gain = real(inner[0])
echo inner_loop_gain = $&inner_loop_gain

* Middlebrook's combination at MA's gate
setplot ac2
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_loop_gain_db = gain_db[0]
echo dc_loop_gain_db = $&dc_loop_gain_db
meas ac unity_gain_hz when gain_db = 0 fall = 1
meas ac phase_at_unity find phase_deg when gain_db = 0 fall = 1
let unity_gain_khz = unity_gain_hz / 1e3
echo unity_gain_khz = $&unity_gain_khz

* The margin is printed only from a settled operating point, with 20 dB of DC loop
* gain and an inner loop under 1. The gain limit is lower than the reference loop's
* because MD sits in triode at fast_hot, and this loop only holds y4, while KCL at y4
* holds M4's current whatever the gain.
if tran1.settled and dc_loop_gain_db ge 20 and ac3.inner_loop_gain lt 1
  let phase_margin_deg = 180 + phase_at_unity
  echo phase_margin_deg = $&phase_margin_deg
else
  echo ptat_loop: no phase margin, the operating point has not settled, the DC loop gain is under 20 dB or the inner loop reaches 1
end
rusage time
.endc

.end
