# Resistor study

The PTAT current flows through R_P, and the reference generator holds vref across R_R. Both are strings of one unit of one kit type, so the type's temperature coefficient cancels in the frequency ratio. The specification (Fentherm specification, opening section) leaves the type open among rsil, rppd and rhigh, whichever leaves the least residual after the two-point trim. The project uses rppd. This note runs the trim bench with each of the three types in turn and records the residual and the area.

## What changes

We keep every nominal resistance, so that the three circuits carry the same currents at 27 °C and differ only in how those currents move with temperature. Each type gets one unit with the resistance of the rppd unit (0.5/68 um) at 27 °C and the typical sheet resistance, and every rppd unit below becomes one unit of the chosen type. The unit counts, and with them the ratio of R_R to R_P, stay as they are.

| resistor | block | units | role |
|---|---|---|---|
| R_P | ptat_core | 5 | carries the PTAT branch current |
| R_Q | ptat_core | 2 | lifts the pair's return q |
| R_B | ptat_core | 16 | sets the cascodes' Vds of M4 and M5 |
| R_R | ref_gen | 21 | holds vref |
| R_S | ref_gen | 5 | degenerates MN1 and MN2 |
| R_S replica | ref_gen | 5 | degenerates the precharge replica of MN1 |

R_S and its replica follow R_R although they are not part of the ratio. The reference generator sets the drop across R_S as vref times R_S over R_R, which keeps g where the design puts it at every temperature only while both are of one type, and the replica must match MN1 with its degeneration. Two kinds of resistor stay as they are. The precharge one-shot's ten rhigh units set a time and carry no part of the ratio. The rppd filters RFN and RFP in ring_bias carry no DC current.

## Units

The resistors bench solves each unit from the kit's models. It runs one unit of each type at two lengths with 0.4 uA at 27 °C under the typical resistor library, fits the resistance as a straight line in the length, which takes the end resistance in, and rounds the length that meets the rppd unit to the 5 nm grid. A second run checks every rounded unit against the rppd unit within 0.1%. Every type keeps the width of 0.5 um that the project uses for rppd. For rsil this is the kit's default width, and wider units would only lengthen a string that is already 67 mm long. The area is that of the drawn bodies of R_P and R_R, 26 units, without the heads and the spacing.

| type | sheet resistance, typical | first-order coefficient | unit w/l | squares a unit | unit at 27 °C | R_P and R_R |
|---|---|---|---|---|---|---|
| rsil | 7 Ohm | +3100 ppm/K | 0.5/2574.25 um | 5148.5 | 34.671 kOhm | 33465 um2, 133861 squares |
| rppd | 260 Ohm | +170 ppm/K | 0.5/68 um | 136 | 34.671 kOhm | 884 um2, 3536 squares |
| rhigh | 1360 Ohm | -2300 ppm/K | 0.5/10.61 um | 21.2 | 34.676 kOhm | 138 um2, 552 squares |

The rhigh unit sits 0.014% above the others because of the grid. An rsil unit of 2.6 mm would be drawn folded, with bends that the model takes into its length, so a layout needs its own length for the same resistance.

## How the bench runs

The resistors bench (scripts/resistors.tcl) reads the cell netlists that signoff hands it and the hand-written ref_gen and analog core netlists that the trim decks include. It rewrites each unit of the table above, inside its own subcircuit and by instance name, and fails if a count differs or a unit is not the 0.5/68 um rppd unit. It writes the rewritten copies into one folder a type within the run folder and runs the trim bench's own procedure on them. rppd rewritten into its own unit leaves the netlists as they were, so its column is the trim bench.

Before each trim run the bench makes two checks. It takes the operating point of the whole core at the corner's temperature and supply, from the first point of a 10 ns transient as the trim bench does, and prints the largest node voltage. It also runs .noise on one unit carrying 0.4 uA at the corner's temperature. ngspice refuses .noise under KLU, which the project's options select, so the noise deck drops klu from the options and the bench fails unless the log names the sparse solver.

Every figure in this note comes from

```
make resistors
```

which runs `signoff sim signoff/fentherm.toml resistors --corner tt,slow_cold,fast_hot -j 3 --schematic --out build/resistors`, on a clean clone of the commit "Numerical shift of trim and supply stated with its figures and causes, start-up timestep note says what was not traced, supply test restores the environment" with this bench added, schematic. Each corner runs the three types one after the other. The run took 28 minutes on three cores and 78 minutes of CPU, about 26 minutes a corner. RESISTOR_TYPES runs fewer types, for example `RESISTOR_TYPES=rsil`.

## Residual after the trim

The worst error after the two-point trim at 0 and 100 °C, from -40 to 125 °C, in °C. The sign is that of the worst error.

| type | tt | slow_cold | fast_hot | worst |
|---|---|---|---|---|
| rsil | -1.226 | +5.279 | -2.785 | 5.279 |
| rppd | +2.303 | +5.590 | +2.310 | 5.590 |
| rhigh | +3.612 | +5.162 | +3.844 | 5.162 |

The rppd row is the trim bench's own figure at each corner, as the project's results table gives it (Fentherm, Results). Every type leaves its largest error at -40 °C, except rsil at tt and fast_hot, where it is at 125 °C. No type meets the trim_error row's 3 °C at slow_cold, where the rings add about 5 °C of their own (ring_curvature).

The type moves the residual even though its coefficient cancels in the ratio, because the rings' ratio depends on the level of both currents and not only on their ratio. A type with a large coefficient moves both currents together over temperature, and we read the rings' trip point, which moves with ln(I), as what turns that into error. With rsil both rings slow as it warms, and the reference ring runs from 2.22 MHz at -40 °C to 1.09 MHz at 125 °C at tt. With rppd it runs from 1.75 to 1.43 MHz, and with rhigh from 1.87 to 1.47 MHz. Every type keeps the reference ring within the ref_frequency row's 0.8 to 2.5 MHz at the three corners.

## Operating point and noise checks

No operating point sits far from the rails. With every type and at every corner the largest node voltage equals the supply, 1.2, 1.08 and 1.32 V at tt, slow_cold and fast_hot, on the node of the enable drive.

Each type makes noise in .noise. The table gives the output noise of one unit at 0.4 uA in nV per root hertz, beside the thermal noise of its resistance, the square root of 4kTR.

| type | corner | at 10 Hz | at 100 kHz | thermal |
|---|---|---|---|---|
| rsil | tt | 24.09 | 23.97 | 23.97 |
| rsil | slow_cold | 20.21 | 20.10 | 20.10 |
| rsil | fast_hot | 29.39 | 29.27 | 29.27 |
| rppd | tt | 26.50 | 23.97 | 23.97 |
| rppd | slow_cold | 25.26 | 22.05 | 22.05 |
| rppd | fast_hot | 28.42 | 26.46 | 26.46 |
| rhigh | tt | 82.05 | 24.01 | 23.98 |
| rhigh | slow_cold | 116.94 | 25.52 | 25.46 |
| rhigh | fast_hot | 51.42 | 21.36 | 21.35 |

At 100 kHz every type meets its thermal noise within 0.3%. At 10 Hz rhigh shows the most flicker noise, rsil almost none. ngspice used the sparse solver in every noise run.

## Which type

rhigh leaves the least worst residual, 5.16 °C at slow_cold, against 5.28 °C for rsil and 5.59 °C for rppd. That margin of 0.1 to 0.4 °C is well inside the 1.0 °C by which the slow_cold trim figure moved between two runs whose numerics differed (design review DR28), so the study cannot rank the types at slow_cold. At the other two corners the types do separate. rsil leaves the least at tt, 1.23 °C, but 2.79 °C at fast_hot. rppd leaves about 2.3 °C at both, and rhigh is the worst at both.

We keep rppd. Over tt and fast_hot, where the types separate, its worst residual of 2.31 °C is the least of the three, against 2.79 °C for rsil and 3.84 °C for rhigh. rsil would buy about 1 °C at tt with 38 times the area of rppd, and it loses 0.5 °C at fast_hot. rhigh takes the least area but leaves the most error at two corners, and its sheet mismatch in the kit's model is 5% against rppd's 1.5%. The choice should be run again once the rings' own error at slow_cold is mended, since that error is what sets every type's worst figure now.

## Open points

- Only the trim residual was compared. The supply shift and the spread under mismatch have not been run with rsil or rhigh.
- A drawn rsil unit is 2.6 mm long and must be folded. The model adds the bends to the length, so the drawn unit needs a length of its own for the same resistance.
- The bench rewrites the schematic's units by name, so it runs on the schematic only (`--schematic`). It does not rewrite an extracted netlist.
