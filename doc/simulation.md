# Simulation cost

The whole conversion (benches/conversion.sp) runs the analog core with both rings and the controller in d_cosim from enable to data_valid, about 200 reference cycles. Its cost is set by the number of Newton iterations, since every iteration evaluates every PSP device of the core. The bench prints its own cost from ngspice's `rusage all`.

## What the conversion does to stay lean

- The rings are plain self-cascoded stages, whose nodes ramp at the bias current. No node in them has a time constant under about a nanosecond, so ngspice takes long steps between edges.
- The conversion runs at ngspice's own step control (`tran 10n 270u`) and the project's tolerances (method=gear, reltol=1e-4, KLU). A run at reltol=1e-3 was half the cost but stopped with a timestep too small at the enable edge in the start-up deck, so we kept 1e-4.
- The controller settles for 64 reference cycles, not 128 (doc/controller.md), and the run stops when data_valid rises.
- The interface clock is a digital oscillator, so its edges set no analog breakpoints.
- The count stays in the digital domain and is read from the controller's events at the end.
- M5 and its cascode in ptat_core are each one kit device with m=16, and MU and MUA are likewise single devices.
- The controller's input is modelled by sg13g2_inv_1. sg13g2_buf_1 has an inner node with no wire load, which stopped runs (doc/failures/ring-timestep.md).

## Cost in CI

Figures from the conversion bench in the CI run of .ci/run on a clean clone of the commit "Ring sweep at reltol 1e-5, hold and pull-off devices 4 um long, conversion clock as a digital oscillator, start-up settling on a 2 us average, review rows DR17 to DR31", schematic, with eight benches sharing the machine's eight cores:

| corner | data_valid at | CPU | accepted points | Newton iterations |
|---|---|---|---|---|
| tt | 130.7 us | 1806 s | 174518 | 913142 |
| slow_cold | 121.3 us | 1283 s | 129767 | 650213 |
| fast_hot | 151.4 us | 2274 s | 224641 | 1162763 |

The budget is 20 minutes (1200 s) of CPU a corner, and no corner meets it. The CPU times were taken with every core busy, and the machine's cores share their execution units, so a quiet machine runs the same iterations faster, but we have no quiet run to quote. About 5400 to 7700 iterations a simulated microsecond remain, from the two rings' edges and the generators that run beside them.

## Still open

- The conversion's cost, and CI's total time against its 30-minute aim (signoff/pending, ci_time).
- Ratio benches (trim, supply, fref, spread) run at reltol=1e-4 with a 5 ns step limit. A ring's period carries a few tenths of a percent of numerical error there (design review DR28), so their figures carry it too. ring_sweep runs at 1e-5.
