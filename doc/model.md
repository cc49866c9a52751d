# Real-number model

rtl/fentherm_model.sv models the analog core with the equations of its design. It drives clk_ref and clk_ptat from en_a and a temperature input, so the controller runs on it unchanged. The model bench fits its parameters from block runs at the corner, sweeps 1024-cycle conversions from -40 to 125 °C through the controller in Icarus, and compares the model's frequency ratio with the whole core's.

## Equations

With dT the temperature less 27 °C and UT = kT/q:

| quantity | equation | from |
|---|---|---|
| rppd unit | R(T) = R0 (1 + TC1 dT + TC2 dT²) | one unit at the drop of one R_R unit, fitted |
| V(R_P) | UT (x0 + x1 dT + x2 dT²) | the PTAT core's R_P nets, fitted |
| PTAT ring current | 2 V(R_P) / (5 R(T)) | design: five units of R_P, the output copies two units |
| reference ring current | V_REF / (21 R(T)) | design: 21 units of R_R, the output copies MP once |
| ring period | (a + b ln(I / 1 µA)) / I + d | one ring, fitted at three temperatures |
| a, b, d at a temperature | the quadratic through their values at -40, 40 and 125 °C | |
| current after en_a | I (1 - 0.95 exp(-t ln 100 / t_s)) | t_s, the worst 1% settling time of the generator runs |

The period's b ln(I) term is the stage's trip point, which moves with the log of its current (doc/ring.md). It bends the ratio with temperature, and it is most of the error after trim. The unit counts and copy gains stay at their design values rather than being fitted, so that a generator which departs from its equation shows in the agreement with the transistors. The model has no supply input; its parameters hold at the corner's supply. It has no mismatch and no noise. Both rings start at the same instant when en_a rises, so a count's quantisation phase is the same on every run.

## Fit

scripts/model.tcl runs three decks through the bench's header and netlist. Its module defaults are the fit at tt.

| run | what | netlist |
|---|---|---|
| generators | ptat_core and ref_gen, each output into a ring_bias through a probe, 30 µs from the enable edge at -40, 0, 40, 80 and 125 °C, currents and V(R_P) averaged over the last 5 µs, and one rppd unit beside them | benches/model_generators.inc |
| ring | one ring_bias and ring5, loaded as in the whole core, fed with 0.3 to 1.3 µA in seven steps at -40, 40 and 125 °C, the period over six cycles after the first three | benches/model_ring.inc |
| transistors | the whole analog core at -40, 27 and 125 °C, the ratio over six reference cycles, as the trim bench takes it | benches/analog_core.inc |

R(T) and x(T) are least-squares quadratics. The ring's coefficients are fitted at each temperature by least squares in relative error, on period times current against 1, ln I and I. At a fixed current the period bends with temperature, so a straight line between -40 and 125 °C would not follow it, and the ring gets a third temperature between the ends. The comparison at 27 °C, which is none of the ring's temperatures, checks the interpolation.

The model then sweeps 1024-cycle conversions every 5 °C in tb/fentherm_model_sweep.sv, with its parameters written into model_fit.svh, and trims the counts at 0 and 100 °C. agreement_pct is the worst difference of its settled ratio from the transistors' at -40, 27 and 125 °C. For the error budget the bench also trims the model's settled ratio, which leaves out the counts' quantisation, and the ratio of the two currents alone, as if each ring's frequency followed its current exactly.

## Results

From the model bench in the CI run of .ci/run on a clean clone of the commit "Real-number model with its fit from block runs, model bench and its planted fault, controller through the stock OpenROAD flow, datasheet generator and template, controller bench on the model". `make model` runs the same bench. Its block runs simulate the PTAT core extracted and the other cells as schematics, and the errors after trim are the model's.

| figure | value |
|---|---|
| agreement_pct | 0.29% (at most 1) |
| trim_error_degc | 1.66 °C at -40 °C (stretch, at most 1.5) |
| settled_error_degc, the settled ratio without the counts | 1.54 °C |
| generators_error_degc, the currents' ratio alone | 0.37 °C |
| model and transistor ratio at -40 °C | 1.7893 and 1.7944 |
| model and transistor ratio at 27 °C | 2.3331 and 2.3357 |
| model and transistor ratio at 125 °C | 3.1639 and 3.1731 |
| PTAT current against its equation | 0.13% low on average, 0.22% at worst |
| reference current against its equation | 0.18% low on average, 0.27% at worst |
| ring fit, worst point | 0.09% |
| settling time t_s | 10.5 µs |
| time | about 6 minutes on one core, a third of it in the three transistor runs |

At 1024 cycles a count is about 0.15 °C, and the trimmed error carries the quantisation of three counts, the reading and both trim points, so it can move by a few tenths of a degree with small changes of the fit. The transistor trim bench gives 2.24 °C at tt on the same circuits. Its ratios come from six reference cycles at a 5 ns step limit and carry a few tenths of a degree of numerical error (design review DR28), and the model's ratio lies within 0.29% of the same kind of run, which is about 0.9 °C at -40 °C. Both put most of the error on the rings.

## Planted fault

tests/faults/reference_unit_short.patch ends the R_R string one unit early. The reference current rises by 5%, the fit of the generator runs sees it, and the model, which keeps the design's 21 units, disagrees with the transistors by 5.27% at tt in the same CI run, so model_agreement catches it. A fault that keeps to the equations, such as a different unit length in both strings, would not move the agreement.
