# Real-number model

rtl/fentherm_model.sv models the analog core with one equation for each generator and one for the rings. It drives clk_ref and clk_ptat from en_a and a temperature input, so the controller runs on it unchanged. The model bench fits every parameter from block runs at the corner, sweeps 1024-cycle conversions from -40 to 125 °C through the controller in Icarus, and compares the model's frequency ratio with the whole core's.

## Equations

With dT the temperature less 27 °C and UT = kT/q:

| quantity | equation | from |
|---|---|---|
| rppd unit | R(T) = R0 (1 + TC1 dT + TC2 dT²) | one unit beside the generators, fitted |
| PTAT ring current | G_P(T) UT / R(T) | the PTAT core's output into its ring bias, fitted |
| reference ring current | G_R(T) V_REF / R(T) | ref_gen's output into its ring bias, fitted |
| each gain | G(T) = G0 (1 + TC1 dT + TC2 dT²) | |
| ring period | (a + b ln(I / 1 µA)) / I + d | one ring, fitted at three temperatures |
| a, b, d at a temperature | the quadratic through their values at -40, 40 and 125 °C | |
| current after en_a | I (1 - 0.95 exp(-t ln 100 / t_s)) | t_s, the worst 1% settling time of the generator runs |

The design's unit counts and copy gains appear nowhere in the model. The PTAT core's five units of R_P and its output copy of two, and ref_gen's 21 units of R_R and its copy of one, all sit inside the fitted gains, so a generator that departs from its design moves its gain and the model follows it. What the block runs cannot see is how the blocks are joined in netlist/fentherm_analog.spice, and that is what the comparison with the whole core checks.

The period's b ln(I) term is the stage's trip point, which moves with the log of its current (doc/ring.md). It bends the ratio with temperature, and it is most of the error after trim. The ring fit takes the ring as a block with a current input and a clock output, so it needs no change when the ring's inside does.

The model has no supply input, and its parameters hold at the corner's supply. It has no mismatch and no noise. Both rings start at the same instant when en_a rises, so a count's quantisation phase is the same on every run.

## Fit

scripts/model.tcl runs three decks through the bench's header and netlist. Its module defaults are the fit at tt.

| run | what | netlist |
|---|---|---|
| generators | ptat_core and ref_gen, each output into a ring_bias through a probe, 30 µs from the enable edge at -40, 0, 40, 80 and 125 °C, currents averaged over the last 5 µs, and one rppd unit beside them at the drop of one R_R unit | benches/model_generators.inc |
| ring | one ring_bias and ring5, loaded as in the whole core, fed with 0.3 to 1.3 µA in seven steps at -40, 40 and 125 °C, the period over six cycles after the first three | benches/model_ring.inc |
| transistors | the whole analog core at -40, 27 and 125 °C, the ratio over six reference cycles | benches/analog_core.inc |

R(T) is a least-squares quadratic in relative error through the unit's five points. Each gain is the generator's current times R(T), over UT or V_REF, at each generator temperature, fitted the same way. The unit only gives the currents their shape in temperature, which keeps the gains nearly flat, and its bias and size drop out of the model's currents.

The ring's coefficients are fitted at each temperature by least squares in relative error, on period times current against 1, ln I and I. At a fixed current the period bends with temperature, so a straight line between -40 and 125 °C would not follow it, and the ring gets a third temperature between the ends. The comparison at 27 °C, which is none of the ring's temperatures, checks the interpolation.

The transistor runs take the ratio with the trim bench's own runs (scripts/sim.tcl), from the settled operating point over the last six reference cycles, at the same step limit and tolerance. The window ends at the last reference edge but one that a PTAT edge follows. That is the last but one whenever the PTAT ring is the faster, and a core with its rings the wrong way round then gives its ratio and fails the agreement rather than stopping the bench.

The model then sweeps 1024-cycle conversions every 5 °C in tb/fentherm_model_sweep.sv, with its parameters written into model_fit.svh, and trims the counts at 0 and 100 °C. agreement_pct is the worst difference of its settled ratio from the transistors' at -40, 27 and 125 °C. The bench also gives each difference in degrees, on the transistors' mean slope between -40 and 125 °C. For the error budget it trims the model's settled ratio, which leaves out the counts' quantisation, and the ratio of the two currents alone, as if each ring's frequency followed its current exactly.

## Results

These figures come from the model bench at tt in the CI run of .ci/run on a clean clone of the commit "Model's three transistor runs at once, its ring runs back at the header's tolerance" (`make model` runs the same bench). Its block runs and transistor runs simulate the PTAT core from its extracted layout, ota5t, ring_bias and ring5 from their schematics, and ref_gen and fentherm_analog from their netlists in netlist/. The errors after trim are the model's.

| figure | value |
|---|---|
| agreement_pct | 0.44% (at most 1) |
| trim_error_degc | 2.021 °C (stretch, at most 1.5) |
| settled_error_degc, the settled ratio without the counts | 1.80 °C |
| generators_error_degc, the currents' ratio alone | 0.60 °C |
| PTAT gain G_P at 27 °C | 1.1993, TC1 -2.11e-4, TC2 9.2e-7 |
| reference gain G_R at 27 °C | 0.047524, TC1 1.13e-5, TC2 1.0e-8 |
| rppd unit R0 | 34.67 kΩ, TC1 1.655e-4, TC2 3.98e-7 |
| generator runs against their fitted equations, worst | PTAT 0.02%, reference 0.004% |
| ring fit, worst point | 0.09% |
| settling time t_s | 12.0 µs |

The reference gain lies 0.20% below 1/21, the design's copy of one over 21 units.

| temperature | transistor ratio | model ratio | difference |
|---|---|---|---|
| -40 °C | 1.7967 | 1.7903 | -0.35%, -0.76 °C |
| 27 °C | 2.3400 | 2.3327 | -0.31%, -0.87 °C |
| 125 °C | 3.1835 | 3.1695 | -0.44%, -1.66 °C |

The degrees are the ratio differences over the transistors' mean slope, 0.00840 a degree between -40 and 125 °C. The model reads low at every temperature, most at 125 °C.

The bench ran for 210 s beside the other benches of the CI run. ngspice's rusage gave 26 s for the generator runs, 105 s for the ring runs and 57 to 66 s each for the three transistor runs, which run at once, and the fits and the Icarus sweep took the rest.

At 1024 cycles a count is about 0.15 °C, and the trimmed error carries the quantisation of three counts, the reading and both trim points, so it can move by a few tenths of a degree with small changes of the fit. The transistors' ratios come from six reference cycles at a 5 ns step limit and a tolerance of 1e-5, the trim bench's settings, which moved the trim figure by 0.02 °C when refined (Simulation cost and numerics, section Numerical error). The ring's block runs keep the header's tolerance of 1e-4, since at 1e-5 they cost the model bench and its planted fault about 75 s each, which the CI run's 30 minutes could not carry. In the CI run of the commit "Model's transistor ratios through the ratio runs of trim and supply, one window rule for both, model ring runs at the same numerics", with the ring runs at 1e-5 as well, the whole run took 31 minutes, and in a run of the bench alone on that commit (`signoff sim signoff/fentherm.toml model --corner tt`) the agreement was 0.24% instead of 0.44%, so about half of the model's difference from the transistors is that tolerance. The generators alone give 0.60 °C after trim and the settled ratio 1.80 °C, so most of the error is the rings'.

## Planted fault

tests/faults/ring_bias_inputs_swapped.patch swaps the two ring biases' inputs in netlist/fentherm_analog.spice, so the PTAT ring runs on the reference current and the reference ring on the PTAT current. Every block is unchanged, so the block runs fit the same parameters, and only the whole core's runs see the slip. The faults check runs the spec check on model_agreement alone, at tt, in a patched copy of the project. That run, in the same CI run, gave transistor ratios of 0.5566, 0.4273 and 0.3141 at -40, 27 and 125 °C, while the model's stayed as above, and model_agreement failed at 909.18%.

A fault inside a block, such as R_R one unit short, moves that block's fitted gain and the model follows it, so model_agreement does not catch it. tests/model.test holds that case.
