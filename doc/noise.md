# Noise of the reading

Fentherm's count N is the number of PTAT ring cycles while W reference cycles pass (W = 128 or 1024). Any noise on the current that starves a ring moves that ring's frequency, and the count follows the ratio of the two frequencies, averaged over the window. ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the whole conversion cannot show this. Every noise figure here is therefore an estimate from .noise at the operating point of the generators and ring biases, turned into counts by scripts/noise.tcl. None of them is a simulated conversion.

## Method

### Spectra

benches/noise.sp holds the analog core as fentherm_analog has it, with a 0 V probe in each generator's output, so that ptat_core's iout and ref_gen's iout each feed their own ring_bias as in the core. It also hangs a replica of one ring stage's current sources on each ring_bias, a pull-down on bn and a pull-up on bp, with the switch on and the drain held at vdd/2. A held ring carries no current in its sources, so these replicas stand in for the stages when we want the noise of the current that actually charges a ring node.

The deck runs in three steps.

1. The rings run for 11 us, and the deck measures both ring frequencies from their outputs, which gives the reference frequency f_ref and the ratio f_ptat / f_ref.
2. The rings are held, and the operating point is taken from a 100 us transient from zero, as in the loop benches.
3. Four .noise runs from 1 Hz to 10 MHz, 20 points a decade, give the spectral density of a relative current (1/sqrt(Hz)). The outputs are the PTAT output current over its DC value, the reference output current over its DC value, the difference of those two, and the difference between the two rings' mean relative stage current ((down + up) / 2 for the PTAT ring less the same for the reference ring).

The relative currents are formed in the deck by noiseless controlled sources whose gains are set to 1/I after the operating point. The two difference runs therefore keep whatever the two generators share through bp and bpc, which a sum of the two separate spectra would lose. The difference runs also write every device's share of the output noise.

ngspice refuses .noise under KLU, and the project's [spice] options select KLU for every run. The deck puts `.options sparse` after them, and the later option wins. The run's deck keeps that line, and its log reports "Using SPARSE 1.3 as Direct Linear Solver" for every analysis. The deck also has the board's 10 nF of decoupling on vdd, because without it the operating point of the noise runs stopped on vdd with a timestep too small at slow_cold.

### From spectra to counts

A ring's frequency follows its current, so a relative current error is a relative frequency error, and the count moves by N times the difference of the two rings' relative errors, averaged over the window T = W / f_ref. With S(f) the one-sided density of that difference, the variance of the count is

```
var(N) = N^2 * integral from 1 Hz to 10 MHz of S(f) * sinc^2(pi f T) df,    N = W * f_ptat / f_ref
```

scripts/noise.tcl treats S as a power law between the sweep's points. Below 50/T it integrates each interval by Simpson's rule in steps of a twentieth of a sinc lobe, and above 50/T it uses the mean of sinc^2, 1 / (2 (pi f T)^2), in closed form. A flat density d gives N d / sqrt(2T), which the tests check.

The script prints two estimates, and they answer different questions.

| figure | spectrum | what it holds |
|---|---|---|
| noise_counts_W | generator difference | ptat_core and ref_gen, as seen at the ring bias inputs |
| noise_stage_counts_W | stage current difference | the same, plus ring_bias's mirrors and the stage's own current sources |

A count is T_abs / N degrees at the run's temperature, because the ratio is proportional to absolute temperature. At 27 C and a ratio of 2 that is 1.17 C at W = 128 and 0.147 C at W = 1024.

### Ring jitter and quantisation

Two more lines stand apart from the spectra.

The rings' own period jitter is estimated from kT/C. A stage node of capacitance C is charged at the stage current I through about vdd/2, so the kT/C noise on the node moves each transition by sqrt(kTC) / I. A period has ten transitions, which we take as independent, so its jitter is sqrt(10 kTC) / I. C comes from each ring's own frequency and current, C = I / (10 f vdd/2), which gives about 42 fF at tt, close to the 48 fF of doc/ring.md. Over the window, the reference ring's jitter moves the window's end by sqrt(W) periods' worth and the PTAT ring's moves its last edge by sqrt(N) periods' worth. This leaves out the channel noise of the devices during a transition, which usually adds a few times as much, so the line is a floor.

The count is an integer, so it carries up to one count of quantisation. Its rms is at most 0.5 count, when the true value lies halfway between two integers. The script prints it as quantisation_counts = 1.

## Results

Every figure below comes from one run of `make noise`, which runs

```
signoff sim signoff/fentherm.toml noise --corner tt,slow_cold,fast_hot -j 2 --schematic --out build/noise
```

and keeps its printed figures in build/noise.txt. --schematic keeps the device names that the shares below are printed by, so ptat_core runs as its schematic, which carries no wire loads since the cell is drawn, and the other cells as schematics with estimated wire loads. ngspice's total analysis time was 137 s at tt, 118 s at slow_cold and 135 s at fast_hot.

The rings ran at these frequencies in the same runs.

| corner | f_ref | f_ptat / f_ref | one count at W = 128 | one count at W = 1024 |
|---|---|---|---|---|
| tt, 27 C | 1.452 MHz | 2.337 | 1.003 C | 0.125 C |
| slow_cold, -40 C | 1.598 MHz | 1.693 | 1.076 C | 0.135 C |
| fast_hot, 125 C | 1.241 MHz | 3.150 | 0.988 C | 0.123 C |

The estimated noise of one reading, in rms counts:

| corner | generators, W = 128 | stage currents, W = 128 | generators, W = 1024 | stage currents, W = 1024 | ring jitter, W = 128 and 1024 |
|---|---|---|---|---|---|
| tt | 0.100 | 0.297 | 0.650 | 2.04 | 0.0050, 0.0140 |
| slow_cold | 0.079 | 0.238 | 0.511 | 1.63 | 0.0038, 0.0109 |
| fast_hot | 0.128 | 0.341 | 0.841 | 2.33 | 0.0063, 0.0178 |

The same in degrees, each at its corner's temperature:

| corner | generators, W = 128 | stage currents, W = 128 | generators, W = 1024 | stage currents, W = 1024 |
|---|---|---|---|---|
| tt | 0.101 C | 0.298 C | 0.082 C | 0.255 C |
| slow_cold | 0.085 C | 0.256 C | 0.069 C | 0.220 C |
| fast_hot | 0.127 C | 0.337 C | 0.104 C | 0.288 C |

Quantisation adds up to one count on top of these, which is about 1 C at W = 128 and 0.125 C at W = 1024. At W = 128 the reading is therefore set by quantisation, and the analog noise is 0.34 count at most. At W = 1024 the stage-current estimate, about 0.26 C rms at tt, is twice the quantisation step. The longer window cuts the analog noise in degrees by only 14 to 19%, not by the factor of 2.8 that white noise would give, because flicker noise sets it (see below). The rings' kT/C jitter is at least twenty times under the generators' estimate.

## Contributors

Flicker noise sets almost all of it. The MOS flicker sources and the resistors' 1/f noise give 83 to 88% of the generators' count variance at W = 128 and 97 to 98% at W = 1024.

In the generators' estimate, ref_gen gives 59 to 71% of the variance and ptat_core the rest. The largest single devices are the same at every corner.

| device | block | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| MO, output copy of the pass device | ref_gen | 29.5% | 27.0% | 31.6% |
| MP, pass device | ref_gen | 29.0% | 26.7% | 30.9% |
| MP5A and MP5B, mirror units of the R_P branch | ptat_core | 8.8% each | 10.2% each | 6.7% each |
| M4 | ptat_core | 8.1% | 10.0% | 5.6% |
| M1 and M2, OTA input pair | ref_gen | 2.0% each | 1.4% each | 2.8% each |

The loop holds V(R_R) at vref, so MP's own noise is cancelled in R_R's current. It returns in the output, because MO copies MP's gate voltage, and that is why MP and MO appear with equal shares. At fast_hot the off device MOFFBP, whose leakage feeds bp, gives 2.7%.

In the stage-current estimate the generators give only 11 to 13% of the variance. ring_bias's mirrors give 56 to 59% and the stage's own current sources 30 to 31%.

| device | block | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| MND, NMOS diode | reference ring_bias | 16.8% | 15.7% | 15.1% |
| MPS, pull-up source | reference ring stage | 13.0% | 12.6% | 14.7% |
| MPD, PMOS diode | reference ring_bias | 12.9% | 12.5% | 14.4% |
| MND, NMOS diode | PTAT ring_bias | 11.2% | 11.9% | 9.4% |
| MPS, pull-up source | PTAT ring stage | 8.0% | 8.8% | 8.0% |
| MPD, PMOS diode | PTAT ring_bias | 7.9% | 8.8% | 7.8% |

These are small devices (MND 2/2 um, MPD and MPS 2/1 um) next to ref_gen's MP and MO, and the reference side carries more than the PTAT side, since it runs at less than half the current.

## Resistor noise

Every poly resistor unit in the core makes noise in .noise. The difference run holds 68 units (58 of rppd and the 10 rhigh units of ref_gen's one-shot), and none of them has a zero contribution (resistor_units_silent = 0 at every corner). The kit's r3_cmc model gives each unit body thermal noise, body 1/f noise and thermal noise of its two end resistances.

The body thermal noise agrees with a hand figure. One unit is about 35 kOhm at tt and 27 C. In the tt run at 3.2 kHz, one unit of R_P gives 3.08e-7 /sqrt(Hz) of relative noise in the difference spectrum (spectrum_diff.raw), and sqrt(4kT R) / V(R_P), with V(R_P) = 0.446 uA times five units, or 78 mV, gives 3.1e-7. One unit of R_R gives 7.83e-8 /sqrt(Hz), and sqrt(4kT R) / vref gives 8.0e-8. Together the resistors give 2.3 to 3.6% of the generators' count variance.

## Limits of the estimate

- The relative frequency error of a ring is taken as equal to its relative current error. The plain stage's trip point moves with ln(I) (doc/ring.md), so the real sensitivity is not exactly 1, and it has not been measured.
- The stage replicas sit at a fixed drain voltage, while a real stage's node swings, and the ring's switches add noise of their own during each transition. The kT/C line covers only the capacitor's share of that.
- The integral starts at 1 Hz. Noise slower than that moves successive readings together, and reads as drift rather than as the noise of one reading. With flicker noise every decade counts about equally, and the decade from 1 to 10 Hz gives 22 to 25% of the generators' variance at W = 128 and 35 to 36% at W = 1024, so a lower start would raise the figures by about that much a decade.
- The figures come from the schematic. The extracted ptat_core has not been run through this bench, since its devices lose their names there.
- The figures are estimates from .noise at a DC operating point. No simulation of a conversion carries noise.
