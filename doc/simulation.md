# Simulation cost and numerics

The whole conversion (benches/conversion.sp) runs the analog core with both rings and the controller in d_cosim from enable to data_valid, about 200 reference cycles. Its cost is set by the number of Newton iterations, since every iteration evaluates every PSP device of the core, and the two running rings set how many time points there are. The bench prints its own cost from ngspice's `rusage all`.

## Integration method and tolerances

The project's default, in the [spice] section of signoff/fentherm.toml, is the trapezoidal rule at a relative tolerance of 1e-4, with KLU and a 1 TOhm shunt on every node. Each bench that runs the rings also sets a step limit of 5 ns or keeps ngspice's own, and some set their own tolerance.

| bench | method | reltol | step limit | reason |
|---|---|---|---|---|
| trim, supply | trapezoidal | 1e-5 | 5 ns | a ratio judged to a few hundredths of a percent, from the numerical-error runs below |
| fref, power | trapezoidal | 1e-4 | 5 ns | a frequency or current judged to a percent |
| spread | trapezoidal | 1e-3 | 5 ns | the samples differ by far more than the numerical error, which they share |
| conversion | trapezoidal | 1e-3 | 5 ns | the count is judged against the ratio of the same run |
| startup | gear | 1e-3 | 10 ns (ngspice's own for `tran 10n`) | the settling is judged on a 2 us average, and the trapezoidal rule stopped on vdd at a crossing |
| ring_sweep | gear | 1e-6 | 5 ns | the two ring rows judge the ratio to a hundredth of a percent, from the numerical-error runs below |

We moved from gear to the trapezoidal rule because, in exploratory runs of the whole core at tt and 27 C that are not kept in the project, gear at 1e-4 left the frequency ratio further from a run with a 1 ns step limit than the trapezoidal rule did, and took more iterations. The error came from the step limit more than from the tolerance, and both methods came much closer to the 1 ns run with a shorter limit, but every bench that runs the rings keeps a limit of at least 5 ns for its cost.

## Numerical error

Every figure judged to a tenth of a degree is run once more at slow_cold with half the step limit and a tenth of the tolerance, and each figure may move at most 0.1 C, or 0.03% for ring_supply (design review DR28). `make numerics` runs trim, supply and ring_sweep that way, through the configuration numerics/fentherm_numerics.toml, whose refined benches set FENTHERM_NUMERICS=fine for the ratio runs (scripts/sim.tcl) or include the ring sweep with a shorter step and a lower tolerance (benches/ring_sweep_fine.sp). slow_cold is the corner whose rings run at the lowest overdrive and whose figures are largest.

The first runs, `SUPPLY_JOBS=2 make numerics` at the trim and supply runs' former tolerance of 1e-4 and the ring sweep's former 1e-5, failed the test for two figures. supply_shift moved from 9.133 to 8.685 C and ring_supply from 3.124 to 3.186%. trim_error moved only from 5.123 to 5.120 C, but the error at 40 C moved by 0.25 C. The same run found a fault in scripts/sim.tcl, where the repeated run of a slow ring lost its options, so the supply runs at 125 C and 1.32 V failed. The step limit mattered little. In runs of the ring sweep's deck at slow_cold with its step and tolerance lines edited by hand, run directly in ngspice and not kept, ring_supply was 3.089% at 2.5 ns and 1e-5, 3.187% at 2.5 ns and 1e-6 and 3.185% at 1.25 ns and 1e-6. So the ratio runs of trim and supply now take a tenth of the header's tolerance, 1e-5, and the ring sweep runs at 1e-6, all with the 5 ns step limit.

| figure | bench setting | refined setting | figure as run | refined | moved by |
|---|---|---|---|---|---|
| trim_error | trapezoidal, 1e-5, 5 ns | 1e-6, 2.5 ns | 5.140 C | 5.158 C | 0.018 C, and at most 0.011 C at any other temperature |
| supply_shift | trapezoidal, 1e-5, 5 ns | 1e-6, 2.5 ns | 8.672 C | 8.731 C | 0.059 C |
| supply_shift_extremes | trapezoidal, 1e-5, 5 ns | 1e-6, 2.5 ns | 6.969 C | 7.025 C | 0.056 C |
| ring_curvature | gear, 1e-6, 5 ns | 1e-7, 2.5 ns | 5.024 C | 5.027 C | 0.003 C |
| ring_supply | gear, 1e-6, 5 ns | 1e-7, 2.5 ns | 3.186% | 3.202% | 0.016% |

The trim and supply figures come from `SUPPLY_JOBS=2 signoff sim numerics/fentherm_numerics.toml trim trim_fine supply supply_fine --corner slow_cold -j 4`, and the ring figures from `signoff sim numerics/fentherm_numerics.toml ring_sweep ring_sweep_fine --corner slow_cold -j 2`, both on the schematic, on the circuits of the commit "Ring sweep at gear 1e-6, its refined run at 1e-7". Each figure moves by less than its bound, so the benches run at settings that pass. The supply runs took 642 s of CPU at the new tolerance against 314 s at the old, and the refined runs 1107 s. The ring sweep ran for 8.7 minutes on one thread, and its refined run for 14.8 minutes.

ngspice cuts trtol to 1 in any circuit with XSPICE devices, so the conversion takes more time points per ring edge than the other benches at the same tolerance. We left that as it is, because it places the bridges' events more closely.

The trapezoidal rule does not damp a node whose time constant is far shorter than the step, and the start-up deck stopped on vdd behind the bare 2 Ohm of the supply (doc/failures/ring-timestep.md). That deck has the board's 10 nF of decoupling on vdd, and since it stopped again on the drawn core at ss 1.08 V with bcs passives, it runs with gear.

## What else keeps the conversion lean

- The rings are plain self-cascoded stages, whose nodes ramp at the bias current. No node in them has a time constant under about a nanosecond.
- The controller settles for 64 reference cycles, not 128 (doc/controller.md), and the run stops when data_valid rises.
- The interface clock is a digital oscillator, so its edges set no analog breakpoints.
- The count stays in the digital domain and is read from the controller's events at the end.
- ptat_core is drawn, and Magic's netlist of it holds each of the 105 drawn transistors as a device of its own, dummies included. The benches simulate a copy in which units that share all four nets, W and L are one device with m set to their count, and the shorted dummies are dropped (layout/merge_units.tcl, 50 devices). The kit's mismatch treats such a device as that many units in parallel. In a run of the conversion bench at fast_hot (`signoff sim signoff/fentherm.toml conversion --corner fast_hot`, extracted core), Magic's netlist took 1431 s of CPU and 423720 iterations and left a count error of 0.698, and the merged one 975 s, 436680 iterations and 0.327.
- The controller's input is modelled by sg13g2_inv_1. sg13g2_buf_1 has an inner node with no wire load, which stopped runs (doc/failures/ring-timestep.md).
- The trim and supply runs are first sized for a reference ring at 1.2 MHz, and are repeated at the length for 0.8 MHz only when a slower ring leaves too few edges (scripts/sim.tcl).

## Cost in CI

Figures from the conversion bench in the CI run of .ci/run on a clean clone of the commit "Supply tests' headers carry the tolerance line that signoff writes", with the extracted core. Up to eight benches shared the machine's eight cores while these ran.

| corner | data_valid at | CPU | accepted points | Newton iterations |
|---|---|---|---|---|
| tt | 146.9 us | 329 s | 51711 | 312874 |
| slow_cold | 139.9 us | 281 s | 46302 | 265684 |
| fast_hot | 167.5 us | 377 s | 56880 | 362440 |

The budget is 20 minutes (1200 s) of CPU a corner, and every corner meets it. In the CI run of the commit "Real-number model with its fit from block runs, model bench and its planted fault, controller through the stock OpenROAD flow, datasheet generator and template, controller bench on the model", on the same ring and a PTAT core without the loop sizes of design review DR36, the same bench took 629, 571 and 778 s and 289766, 260056 and 395296 iterations. The iteration counts are within 10% of each other, and the CPU time halved, so the machine's load makes most of the difference. In the CI run of the commit "Ring sweep at reltol 1e-5, hold and pull-off devices 4 um long, conversion clock as a digital oscillator, start-up settling on a 2 us average, review rows DR17 to DR31", with gear at 1e-4 and ngspice's own 10 ns step limit, the same bench took 1806, 1283 and 2274 s and 913142, 650213 and 1162763 iterations.

The whole CI run took 1567 s, with 8742 s of user CPU. In fentherm the model bench took 189 s at tt (ngspice's analysis 24 s for the generator runs, 89 s for the ring runs and 63 s for the three transistor runs), and the planted faults 183 s. The three ring sweeps start last, 12.5 minutes in, since signoff starts the benches in the order of the specification's rows that use them, and at gear 1e-6 they ran for about 9 minutes. The planted faults, the passives and ptat_core followed them. With the model's ring runs at 1e-5 and its three transistor runs one after another, the model bench and its planted fault each took about two minutes more, and a CI run took 31 minutes. The ring runs went back to 1e-4 and the transistor runs now run at once (doc/model.md), and the CI run of the commit "Model's three transistor runs at once, its ring runs back at the header's tolerance" took 28.5 minutes.

