* Fentherm noise: relative current noise of the generators and of the rings' stage sources

.include ../netlist/ref_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref = 0.3

* Select the sparse solver, because ngspice refuses .noise under KLU and the
* configuration's options select KLU for every run. This line comes after those
* options in the run's deck, and the later solver option wins.
.options sparse

* supply with the board's decoupling
* Behind 2 Ohm alone, the noise runs' operating point stopped on vdd with a
* timestep too small at slow_cold, as the start-up deck once did.
vsupply supply 0 {vdd}
rsupply supply vdd 2
csupply vdd 0 10n

* The noise analysis needs an input source with an AC value. Nothing is read from
* the input-referred noise.
vreference reference 0 dc {vref} ac 1
rreference reference vref_in 10k
ven en_drive 0 {vdd}
ren en_drive en 2k

* analog core as in fentherm_analog, with a probe in each generator output
xptat vdd 0 en bp bpc iptat ptat_core
xref vdd 0 en vref_in bp bpc iref ref_gen
vprobe_ptat iptat iptat_bias 0
vprobe_ref iref iref_bias 0
xbias_ptat vdd 0 en iptat_bias bpp bnp ring_bias
xbias_ref vdd 0 en iref_bias bpr bnr ring_bias

* The rings have an enable of their own. They run for the frequency measurement
* and are held for the noise analyses, whose operating point must not land on a
* running ring.
vring_enable ring_en 0 {vdd}
xring_ptat vdd 0 ring_en bpp bnp clk_ptat ring5
xring_ref vdd 0 ring_en bpr bnr clk_ref ring5

* wire loads of fentherm_analog
xwbp bp 0 cparasitic C=10f
xwbpc bpc 0 cparasitic C=10f
xwip iptat 0 cparasitic C=8f
xwir iref 0 cparasitic C=8f
xwcr clk_ref 0 cparasitic C=10f
xwcp clk_ptat 0 cparasitic C=10f

* controller inputs
vbuffers vdd_buffers 0 {vdd}
xload_ref clk_ref_in clk_ref vdd_buffers 0 sg13g2_inv_1
xload_ptat clk_ptat_in clk_ptat vdd_buffers 0 sg13g2_inv_1
cload_ref clk_ref_in 0 5f
cload_ptat clk_ptat_in 0 5f

* relative current noise
* Each probe current is sensed by a noiseless CCVS at 1 V/A. The gains of the
* VCVS below are set to 1/I after the operating point, so that rel_ptat and
* rel_ref are the relative currents and rel_diff is their difference, which keeps
* what the two generators share through bp and bpc.
hsense_ptat sense_ptat 0 vprobe_ptat 1
hsense_ref sense_ref 0 vprobe_ref 1
erel_ptat rel_ptat 0 sense_ptat 0 1
erel_ref rel_ref 0 sense_ref 0 1
ediff_ptat diff_ptat 0 sense_ptat 0 1
ediff_ref rel_diff diff_ptat sense_ref 0 -1

* replicas of a ring stage's current sources
* Each ring_bias output feeds one copy of a stage's pull-down (switch, self
* cascode and source on bn) and one of its pull-up (on bp), with the switch on
* and the drain held at vdd/2. Their currents carry the noise of ring_bias's
* mirrors and of the stage's own sources, which the held rings cannot show.
vmiddle middle 0 {vdd / 2}
vprobe_down_ptat middle down_ptat 0
xstage_down_ptat_w down_ptat vdd down_ptat_m 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xstage_down_ptat_k down_ptat_m bnp down_ptat_n 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xstage_down_ptat_s down_ptat_n bnp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vprobe_up_ptat up_ptat middle 0
xstage_up_ptat_s up_ptat_p bpp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xstage_up_ptat_k up_ptat_q bpp up_ptat_p vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xstage_up_ptat_w up_ptat 0 up_ptat_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
vprobe_down_ref middle down_ref 0
xstage_down_ref_w down_ref vdd down_ref_m 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xstage_down_ref_k down_ref_m bnr down_ref_n 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xstage_down_ref_s down_ref_n bnr 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vprobe_up_ref up_ref middle 0
xstage_up_ref_s up_ref_p bpr vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xstage_up_ref_k up_ref_q bpr up_ref_p vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
xstage_up_ref_w up_ref 0 up_ref_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* A ring's period is the sum of its rise and fall times, so its relative
* frequency noise is the mean of the two sources' relative current noise.
hsense_down_ptat sense_down_ptat 0 vprobe_down_ptat 1
hsense_up_ptat sense_up_ptat 0 vprobe_up_ptat 1
hsense_down_ref sense_down_ref 0 vprobe_down_ref 1
hsense_up_ref sense_up_ref 0 vprobe_up_ref 1
ering_down_ptat ring_1 0 sense_down_ptat 0 1
ering_up_ptat ring_2 ring_1 sense_up_ptat 0 1
ering_down_ref ring_3 ring_2 sense_down_ref 0 -1
ering_up_ref ring_diff ring_3 sense_up_ref 0 -1

* kick each ring out of its balanced DC state
.ic v(xring_ref.x1)=0 v(xring_ptat.x1)=0

.control
save clk_ref clk_ptat supply vprobe_ptat#branch vprobe_ref#branch
+ vprobe_down_ptat#branch vprobe_up_ptat#branch vprobe_down_ref#branch vprobe_up_ref#branch

* Ring frequencies
* The ratio and the window length of the count come from the rings themselves.
tran 10n 11u 0 5n
let threshold = v(supply)[0] / 2
meas tran ref_first when v(clk_ref) = $&threshold rise = 2
meas tran ref_last when v(clk_ref) = $&threshold rise = 8
meas tran ptat_first when v(clk_ptat) = $&threshold rise = 2
meas tran ptat_last when v(clk_ptat) = $&threshold rise = 14
let ref_frequency_mhz = 6 / (ref_last - ref_first) / 1e6
let ptat_frequency_mhz = 12 / (ptat_last - ptat_first) / 1e6
let frequency_ratio = ptat_frequency_mhz / ref_frequency_mhz
echo ref_frequency_mhz = $&ref_frequency_mhz
echo ptat_frequency_mhz = $&ptat_frequency_mhz
echo frequency_ratio = $&frequency_ratio
let ref_frequency_hz = ref_frequency_mhz * 1e6
let ptat_frequency_hz = ptat_frequency_mhz * 1e6
echo reference_frequency_hz $&ref_frequency_hz > operating.txt
echo ptat_frequency_hz $&ptat_frequency_hz >> operating.txt

* Operating point with the rings held
* As in the loop benches, every operating point from here on is the end of a
* 100 us transient from zero with the supply and en up.
alter vring_enable dc = 0
optran 0 0 0 50n 100u 0
op
let ptat_current = i(vprobe_ptat)
let reference_current = i(vprobe_ref)
let ptat_current_ua = ptat_current * 1e6
let reference_current_ua = reference_current * 1e6
echo ptat_current_ua = $&ptat_current_ua
echo reference_current_ua = $&reference_current_ua
echo ptat_current_a $&ptat_current >> operating.txt
echo reference_current_a $&reference_current >> operating.txt

let ptat_gain = 1 / ptat_current
let reference_gain = 1 / reference_current
let reference_gain_negative = -1 / reference_current
alter erel_ptat gain = $&ptat_gain
alter erel_ref gain = $&reference_gain
alter ediff_ptat gain = $&ptat_gain
alter ediff_ref gain = $&reference_gain_negative

let down_ptat_gain = 0.5 / i(vprobe_down_ptat)
let up_ptat_gain = 0.5 / i(vprobe_up_ptat)
let down_ref_gain = -0.5 / i(vprobe_down_ref)
let up_ref_gain = -0.5 / i(vprobe_up_ref)
let stage_down_ptat_ua = 1e6 * i(vprobe_down_ptat)
let stage_up_ptat_ua = 1e6 * i(vprobe_up_ptat)
let stage_down_ref_ua = 1e6 * i(vprobe_down_ref)
let stage_up_ref_ua = 1e6 * i(vprobe_up_ref)
echo stage_down_ptat_ua = $&stage_down_ptat_ua
echo stage_up_ptat_ua = $&stage_up_ptat_ua
echo stage_down_ref_ua = $&stage_down_ref_ua
echo stage_up_ref_ua = $&stage_up_ref_ua
alter ering_down_ptat gain = $&down_ptat_gain
alter ering_up_ptat gain = $&up_ptat_gain
alter ering_down_ref gain = $&down_ref_gain
alter ering_up_ref gain = $&up_ref_gain

* Spectra
* Clear the save list first, since a noise run with it in place saves no data.
* The two runs of differences keep every device's share of the output noise. A
* noise run leaves its integrated plot current, and the spectra are the plot
* before it. They go out as ASCII raw files, because the kit's resistor noise
* sources have spaces in their names and more columns than wrdata writes.
delete all
set filetype = ascii
noise v(rel_ptat) vreference dec 20 1 10meg
setplot previous
write spectrum_ptat.raw
noise v(rel_ref) vreference dec 20 1 10meg
setplot previous
write spectrum_ref.raw
noise v(rel_diff) vreference dec 20 1 10meg 1
setplot previous
write spectrum_diff.raw
noise v(ring_diff) vreference dec 20 1 10meg 1
setplot previous
write spectrum_ring.raw
rusage time
.endc

.end
