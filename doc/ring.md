# Ring bias and ring oscillator

ring_bias turns the current that a generator hands it into the gate voltages bn and bp, and ring5 is a five-stage current-starved ring that runs on them. One pair of cells serves both rings: the reference ring at 0.4 uA and the PTAT ring at twice the PTAT current, about 0.9 uA at 27 C. One ring stage is drawn by hand as its own leaf (cells/ring_stage.sch). The schematics cells/ring5.sch, which holds the five stages, their loads and holds, and cells/ring_bias.sch are written by the device tables cells/ring5.tcl and cells/ring_bias.tcl (`make schematics`).

## Design

Each stage is an inverter whose pull-up and pull-down are current sources. From vdd down, a stage holds the PMOS source MPS and its self cascode MPK (both on bp), the PMOS switch MPW, the stage node x, the NMOS switch MNW, and the NMOS self cascode MNK over the source MNS (both on bn). The switches sit next to the node and take their gate from the previous stage's node, so every stage is four devices on the current path plus the two cascodes. A MIM capacitor of about 40 fF loads each node, and with the devices on it a stage sees about 53 fF. The period is set by charging that node at the bias current, so the frequency follows I/(C vdd).

The load was 35 fF at first, which put the reference ring at 2.68 MHz at ss 1.08 V -40 C with bcs passives, where more current meets less capacitance, against the row's 2.5 MHz (design review DR27, doc/crossings.md). The slowest case, ff 1.32 V 125 C with wcs passives, gave 0.93 MHz, so the span of 2.87 fitted inside the row's 3.125 and only its centre was off. The load of 40 fF moves every frequency down by about 11%, and the passives configuration (signoff/passives.toml) holds the row at both crossings in CI.

The self cascodes are there because the kit's devices have a poor output resistance. Without them the source's drain follows the stage node, and the copy of iin into the stage was 14 to 18% high in the first cut, by an amount that moved with the current. With them, MPS and MNS sit at a small, nearly constant drain voltage. ring_bias builds each diode as a replica of the stage's current path (replica switch, self cascode and source), so the diode sees the same drain voltages as the stage it feeds.

ring_bias's diodes reach bn and bp through 100 kOhm of rppd each, and 0.86 pF MIM capacitors hold bn (to vss) and bp (to vdd, so bp follows the supply). The resistors keep the stages' switching kicks on the capacitors and away from the diode nodes.

A switch driven by the slow ramp of the previous stage trips at a gate voltage that moves with n UT ln(I), which curves the ratio and moves it with the supply. The own rows ring_curvature and ring_supply hold that, and both are open. Stages that drive the next through a sharpener of two plain inverters take that term away, and in the ring sweep at tt they met ring_curvature. They cost too much simulation time and stopped the whole core's runs, so the project keeps the plain stage (doc/failures/ring-fixed-delay.md, attempts 6 to 8).

## Enable and start

With en low, ring_bias's replica switches open both diode branches, and bn is pulled to vss and bp to vdd through two long devices in series. In ring5, small long devices hold the odd stage nodes at vss and the even ones at vdd, so out is low and no current flows. When en rises, stage 1 is the only stage whose input disagrees with its output, so the ring starts at once. No off device sits on iin, so nothing leaks from the generator's output when hot (DR20).

## Sizes

| cell | device | W/L (um) | reason |
|---|---|---|---|
| ring_stage | MPS, MNS | 2/1, 2/2 | sources, long for matching, same as ring_bias's MPD and MND |
| ring_stage | MPK, MNK | 8/0.5 | self cascodes, W/L 8 and 16 times the source's |
| ring_stage | MPW, MNW | 1/0.13, 0.5/0.13 | switches next to the node |
| ring5 | CL | MIM 5.1 x 5.1, 40 fF | sets the frequency, centred between 0.8 and 2.5 MHz over the crossings |
| ring5 | MH | 0.15/4 | hold the nodes while en is low, long for low leakage when hot |
| ring5 | output inverters | 0.3/0.5 and 0.15/0.5, then 0.6/0.13 and 0.3/0.13 | the first sees the slow ramp of x5, the second drives one inv_1 input and 10 fF |
| ring_bias | MNDW, MNDK, MND | 0.5/0.13, 8/0.5, 2/2 | NMOS diode, a replica of the stage's pull-down |
| ring_bias | MNCW, MNCK, MNC | as above | copy of the diode into the PMOS diode |
| ring_bias | MPD, MPDK, MPDW | 2/1, 8/0.5, 1/0.13 | PMOS diode, a replica of the stage's pull-up |
| ring_bias | RFN, RFP | rppd 0.5/200, 100 kOhm | filters between the diodes and the rings |
| ring_bias | CBN, CBP | MIM 24 x 24, 0.86 pF | hold bn and bp against the stages' kicks |
| ring_bias | MOFFN1/2, MOFFP1/2 | 0.15/4 each, stacked | pull bn and bp off when en is low |

Wire loads are 2 fF on each stage node, 1 fF on each node inside a stage, and 1 to 3 fF on the output, enable and bias nets. The 1 fF inside each stage keeps every node of the ring away from femtosecond time constants.

## Ring sweep

benches/ring_sweep.sp runs one ring_bias and ring5 on their own. A bench copy of the generators' cascoded PMOS output feeds iin from vdd, so iin never leaves the rails, and the bench prints the highest v(iin) it saw (design review DR34). Two copies of one stage's NMOS and PMOS paths, with the switch on and the node held at 0.75 and 0.25 of vdd, give the stage current over iin while the ring runs (DR33). The bench fits 1/f = a/I + d at 27 C from 0.2 and 1.6 uA, and forms the ratio of two ideal rings, one at 0.4 uA and one at 0.8 uA T/300.15 K, at five temperatures and at 1.08 and 1.32 V at 27, -40 and 125 C. The rows ring_curvature and ring_supply take the worst error after a trim at 0 and 100 C and the supply shift at 27 C.

## Results

All figures come from the schematic netlists of ring_bias and ring5, from the ring_sweep bench in the CI run of .ci/run on a clean clone of the commit "Supply tests' headers carry the tolerance line that signoff writes", at a relative tolerance of 1e-6 with gear and a 5 ns step limit. Each corner's 25 runs took about 9 minutes beside the other benches of the run, and none stopped short.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| reference ring at 0.4 uA, -40, 27 and 125 C | 1.504, 1.409, 1.273 MHz | 1.695, 1.689, 1.558 MHz | 1.266, 1.192, 1.105 MHz |
| delta = d I_ref / a at 27 C, from 0.2 and 1.6 uA | -4.70% | -1.17% | -4.47% |
| stage NMOS current over iin, 0.4 and 1.06 uA at -40 C | 1.054, 1.039 | 1.030, 1.014 | 1.066, 1.053 |
| stage NMOS current over iin, 0.4 and 1.06 uA at 125 C | 1.077, 1.053 | 1.058, 1.036 | 1.099, 1.062 |
| stage PMOS current over iin, 0.4 and 1.06 uA at -40 C | 1.057, 1.039 | 1.029, 1.008 | 1.074, 1.060 |
| stage PMOS current over iin, 0.4 and 1.06 uA at 125 C | 1.084, 1.055 | 1.060, 1.029 | 1.115, 1.073 |
| two rings alone, worst error after trim (ring_curvature) | 2.04 C at -40 C | 5.02 C at -40 C | 3.00 C at 125 C |
| two rings alone, ratio shift 1.08 to 1.32 V at 27 C (ring_supply) | 0.44% | 3.19% | 1.84% |
| the same at -40 C and at 125 C | 0.57%, 2.12% | 2.92%, 0.75% | 0.97%, 2.77% |
| highest v(iin) | 1.321 V | 1.321 V | 1.320 V |
| ring supply current at 27 C, fed at 0.4 uA and at 0.8 uA | 0.91, 1.57 uA | 0.64, 1.18 uA | 1.36, 2.09 uA |

The stage copies iin 1 to 11% high, and the error falls as the current rises, from 0.4 to 1.06 uA, by 1.5 to 4 points. That is the positive part of the fixed delay that DR33 names. The negative delta at tt and fast_hot is the switches' ln(I) trip point, which outweighs it. At slow_cold the two nearly cancel at 27 C, but the ratio moves 3.2% with the supply, so that corner carries the worst of both rows. The highest v(iin) is the supply of the 1.32 V runs, so iin never leaves the rails. Both own rows are far from their limits, and doc/failures/ring-fixed-delay.md keeps the attempts.
