# Simulation cost and numerics

The whole conversion (benches/conversion.sp) runs the analog core with both rings and the controller in d_cosim from enable to data_valid, about 200 reference cycles. Its cost is set by the number of Newton iterations, since every iteration evaluates every PSP device of the core, and the two running rings set how many time points there are. The bench prints its own cost from ngspice's `rusage all`.

## Integration method and tolerances

The project's default, in the [spice] section of signoff/fentherm.toml, is the trapezoidal rule at a relative tolerance of 1e-4, with KLU and a 1 TOhm shunt on every node. Each bench that runs the rings also sets a step limit of 5 ns or keeps ngspice's own, and some set their own tolerance.

| bench | method | reltol | step limit | reason |
|---|---|---|---|---|
| trim, supply, fref, power | trapezoidal | 1e-4 | 5 ns | a ratio or frequency judged to a tenth of a percent |
| spread | trapezoidal | 1e-3 | 5 ns | the samples differ by far more than the numerical error, which they share |
| conversion | trapezoidal | 1e-3 | 5 ns | the count is judged against the ratio of the same run |
| startup | gear | 1e-3 | 10 ns (ngspice's own for `tran 10n`) | the settling is judged on a 2 us average, and the trapezoidal rule stopped on vdd at a crossing |
| ring_sweep | gear | 1e-5 | 5 ns | the two ring rows judge the ratio to a few hundredths of a percent |

We moved from gear to the trapezoidal rule because, in exploratory runs of the whole core at tt and 27 C that are not kept in the project, gear at 1e-4 left the frequency ratio further from a run with a 1 ns step limit than the trapezoidal rule did, and took more iterations. The error came from the step limit more than from the tolerance, and both methods came much closer to the 1 ns run with a shorter limit, but every bench that runs the rings keeps a limit of at least 5 ns for its cost.

The trim and supply figures moved at slow_cold between the two CI runs below, from 4.59 to 5.59 C and from 7.54 to 8.82 C. The circuits were the same in both runs, and only the numerics differed (integration method, node shunts and the length of the trim and supply runs), so these figures carry about that much numerical uncertainty (design review DR28).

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

Figures from the conversion bench in the CI run of .ci/run on a clean clone of the commit "Real-number model with its fit from block runs, model bench and its planted fault, controller through the stock OpenROAD flow, datasheet generator and template, controller bench on the model", with the extracted core. Up to eight benches shared the machine's eight cores while these ran.

| corner | data_valid at | CPU | accepted points | Newton iterations |
|---|---|---|---|---|
| tt | 146.5 us | 629 s | 48443 | 289766 |
| slow_cold | 138.7 us | 571 s | 45500 | 260056 |
| fast_hot | 167.4 us | 778 s | 60695 | 395296 |

The budget is 20 minutes (1200 s) of CPU a corner, and every corner meets it. The iteration counts equal those of the CI run of the commit "Loop bench copy with the drawn core's final wiring, results from the CI run with the drawn core, layout fault that LVS catches", on the same circuits, which took 654, 578 and 820 s of CPU, so the machine's load makes the difference. In the CI run of the commit "Trapezoidal rule with 1 TOhm node shunts, conversion, start-up and spread at reltol 1e-3, start-up deck with the board's decoupling, trim and supply runs sized for 1.2 MHz first", with the schematic core and the first ring load of 35 fF, the same bench took 679, 627 and 957 s. The same bench in the CI run of the commit "Ring sweep at reltol 1e-5, hold and pull-off devices 4 um long, conversion clock as a digital oscillator, start-up settling on a 2 us average, review rows DR17 to DR31", with gear at 1e-4 and ngspice's own 10 ns step limit, took 1806, 1283 and 2274 s and 913142, 650213 and 1162763 iterations.

The whole CI run took 1693 s, with 9446 s of CPU. In fentherm the model bench took about 6 minutes at tt (block runs 238 s of ngspice analysis, the three transistor runs about 2 minutes, the Icarus sweep 21 s), the stock flow of the controller 3 minutes, and the planted faults 286 s, of which the model's fault took 4.6 minutes. The three conversions start some minutes in, because signoff starts the benches in the order of the specification's rows that use them, and they run alone for the last minutes.

## Still open

- The ratio benches still carry a few tenths of a degree or more of numerical error at a 5 ns step limit (DR28).
