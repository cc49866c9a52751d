# Ring curvature and supply shift

## What we saw

The ring current sweep (benches/ring_sweep.sp) feeds one ring_bias and ring5 with an ideal current, fits 1/f = a/I + d at each temperature and forms the ratio of two ideal rings, one at 0.4 uA and one at 0.8 uA T/300.15 K. After a two-point trim at 0 and 100 C the rings alone must add at most 0.4 C (own row ring_curvature), and their ratio may move at most 0.3% from 1.08 to 1.32 V at 27 C (own row ring_supply). No cut has met either row at every corner.

## Causes

Three effects bend the ratio, and each cut below traded one against another.

- A fixed delay d makes the ratio r(1+delta)/(1+delta r) with delta = d I_ref / a. A delta of 5% leaves about 1.75 C after trim.
- A current source whose drain follows the stage node copies iin with an error set by the kit's poor output resistance, and that error changes with the current. It shows as a positive d. In the first cut it was most of the 42 ns.
- A switch driven by the slow ramp of the previous stage takes over at a gate voltage that moves with n UT ln(I), so the two rings trip at different points. This shows as a negative d, and since the trip point is measured from vdd, it also moves the ratio with the supply.

## Attempts

| attempt | what changed | delta (tt) | ring_curvature (tt, slow_cold, fast_hot) | ring_supply (tt, slow_cold, fast_hot) | run |
|---|---|---|---|---|---|
| 1 | first cut, switches at the rails, two-inverter sharpener | 6.1 to 6.9% | 2.13 C at tt | 0.86% at tt | ring sweep at tt, schematic, in the first circuit's commit |
| 2 | switches next to the node, first sharpener inverter starved | 1.74% | 0.20, 0.40, 3.90 C | 0.55% at tt | sweep of a device table not kept in the project |
| 3 | every source self-cascoded, bias diodes as replicas of the stage path, one long inverter as sharpener, one loop inverter | -0.3 to +0.7% | 1.29 C, no figure, stopped | 0.44% at tt | ring_sweep at tt and slow_cold on that device table, not kept in the project; fast_hot stopped with a timestep too small at iin |
| 4 | attempt 3 without the sharpeners (plain self-cascoded stages), hold devices 4 um long | -4.9% at 27 C | 2.08, 5.17, 2.60 C | 0.55, 3.06, 1.98% | `signoff sim signoff/fentherm.toml ring_sweep --corner tt,slow_cold,fast_hot`, schematic, reltol 1e-5, this commit |
| 5 | attempt 4 with long sources and replica diodes (NMOS 0.5/8 under 2/1, PMOS 0.5/4 under 2/1), so the self cascodes stay saturated when hot | -6.8% at 27 C | 4.95, 6.31, 4.60 C | 1.59, 6.06, 1.73% | the same run on that device table, not kept in the project |
| 6 | every stage node drives the next stage's switches through a sharpener of two plain inverters, the first long (0.3/2 and 0.15/2), the second small (0.6/0.13 and 0.3/0.13), with a 5 fF MIM kick from the sharpener's output back to the node; sources 1/1 and 0.5/2 under self cascodes 8/0.5 and 4/0.5; ring_bias's diodes without replica switches | +1.54% at 27 C (+11.5 ns) | 0.18, 0.26 C, no figure | 1.08, 1.74%, no figure | ngspice on the ring_sweep deck that `signoff sim signoff/fentherm.toml ring_sweep --corner tt,slow_cold` writes, run by hand on one thread without the bench's 40 minute limit, on the circuits of the commit "Ring stage with a sharpener as its own leaf, cascoded feed and copy ratios in ring_sweep, supply bench over five supplies at three temperatures, numerics target, PTAT loop sizes for ff 125 C, propagated clocks after CTS, model refit" with the sweep tables starting at zero, schematic; fast_hot not run |
| 7 | attempt 6 with a faster sharpener, the first inverter at 0.13 um, the second at 1/0.13 and 0.5/0.13, a 19 fF kick and stage loads of 26 fF (4.2 um MIM) | +1.30% at slow_cold (+8.4 ns) | 2.38 C at slow_cold | 1.98% at slow_cold | the same, at slow_cold alone, with attempt 7's sizes in that commit's ring_stage and ring5 |
| 8 | attempt 6 with a weak loop inverter (0.15/8) from the sharpener's output back to its middle node, so that each edge latches once it starts | +4.92% at slow_cold (+48 ns) | 2.85 C at slow_cold | 1.29% at slow_cold | the same, at slow_cold alone, with the loop inverter added to that commit's ring_stage |

Attempt 3 was the best of the five in curvature and supply, but its sharp edges stopped ngspice with a timestep too small at fast_hot in the ring sweep and at tt in the whole core, and it took about three times the Newton iterations of the plain stage. The whole conversion has to run at every corner inside CI, so the project carries attempt 4 and the two rows stay on the pending list.

Attempt 5 made matters worse. The long sources need more gate drive, which eats the headroom of the six-device stack at 1.08 V, so we went back to attempt 4's sizes.

The figures of attempts 1 and 2, and the first figures of attempt 3 and 4, came from runs at a relative tolerance of 1e-4, which leaves a few tenths of a percent of numerical error in each period (design review DR28). The ring sweep now runs at 1e-5, and attempts 4 and 5 above come from such runs.

## The sharpened stage in the whole core

Attempts 6 to 8 follow design review DR32 and DR33. Each stage node drives the next stage's switches through an unstarved sharpener, so the switches see a fast edge at one inverter threshold and the ln(I) term leaves the period. Attempt 6 met ring_curvature at tt and slow_cold, with 0.18 and 0.26 C where the plain stage leaves 2.07 and 5.01 C, so the sharpener does take the trip point off the starving current. Its ring_supply is still 1.08% at tt and 1.74% at slow_cold against 0.3%. The sharpener brings a positive fixed delay of its own, 11.5 ns at tt and 26 ns at slow_cold, and an inverter's delay moves with vdd, so delta moves with the supply and the ratio with it. Attempt 7 cut that delay to 8.4 ns at slow_cold with a faster first inverter, but the larger kick and the short first inverter brought the curvature back to 2.38 C, and ring_supply grew to 1.98%. Attempt 8 latched each edge and left 2.85 C and 1.29%, with a fixed delay of 48 ns. In the direct runs two of attempt 6's slow_cold runs and one of attempt 7's stopped with a timestep too small and finished on the bench's retry at a lower gmin. Attempt 6's sweep took 753 s of CPU at tt and 673 s at slow_cold, and attempt 7's 1068 s at slow_cold, while the plain stage's sweep at slow_cold took 358 s of wall time, and so at most that much CPU, in a run of `make numerics` with the ring of the present commit.

Attempt 6 cannot run the whole core. We ran the whole core with attempt 6 only, and attempts 7 and 8 keep its kick capacitor and its sharp edges. At the commit "Ring stage with a sharpener as its own leaf, cascoded feed and copy ratios in ring_sweep, supply bench over five supplies at three temperatures, numerics target, PTAT loop sizes for ff 125 C, propagated clocks after CTS, model refit", which carries attempt 6, `signoff sim signoff/passives.toml fref --corner slow_bcs,fast_wcs` stopped with a timestep too small on vdd in all six runs, between 0.12 and 4.5 us. The same six runs stopped again with the board's 10 nF on vdd, and one of them stopped with gear too. With the 10 nF and without the kick capacitor two of the three slow_bcs runs finished, at 1.944 and 1.970 MHz, and the third stopped the same way, while each finished run took about 144 s of analysis time against 55 to 82 s for the plain stage of attempt 4, run beside it on the same machine. The conversion of the plain stage takes 629 to 778 s of CPU a corner, so about twice that would break the budget of 1200 s, The ring sweep of attempt 6 overran its 40 minutes at every corner in a first run through signoff, but that run's tables did not start at zero, so some of its runs were at supplies of several volts. With the tables fixed it took the times above. The ring sweep's own runs stop too, now and then, with a timestep too small on the feed's gate, and the bench repeats such a run once at a lower gmin.

The sharp edges are what cost. Each edge of the sharpener's output takes ngspice a few dozen short steps, where the plain stage's ramps run at the 5 ns step limit, and the kick capacitor closes a positive loop around the first inverter that resolves faster than any device's time constant.

So the project keeps the plain stage of attempt 4, drawn now as its own leaf cell (cells/ring_stage.sch), and ring_curvature, ring_supply, trim_error, supply_shift and supply_shift_extremes stay on the pending list.

## Still open

The plain stage's negative delta is its ln(I) term. It grows where vdd less the switch threshold is small, so slow_cold at 1.08 V is the worst case. A cut that could still work keeps the plain stage's smooth ramps and takes the trip point off the starving current, for example by running both rings at the same current and counting both PTAT edges, which keeps the count's resolution. Attempt 6 shows that a sharpener does remove the curvature. What it leaves is its own fixed delay, which moves with vdd, and a cost that the whole core cannot carry at every corner. A sharpener fed from a regulated rail, or one whose delay is a fixed fraction of the stage time, would take the supply term out, but its edges would still cost what attempt 6's did.
