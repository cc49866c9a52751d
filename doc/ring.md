# Ring bias and ring oscillator

ring_bias turns the current that a generator hands it into the gate voltages bn and bp, and ring5 is a five-stage current-starved ring that runs on them. One pair of cells serves both rings: the reference ring at 0.4 uA and the PTAT ring at twice the PTAT current, about 0.9 uA at 27 C. The schematics cells/ring_bias.sch and cells/ring5.sch are written by the device tables cells/ring_bias.tcl and cells/ring5.tcl (`make schematics`).

## Design

Each stage of ring5 is an inverter whose pull-up and pull-down are current sources. From vdd down, a stage holds the PMOS source MPS and its self cascode MPK (both on bp), the PMOS switch MPW, the stage node x, the NMOS switch MNW, and the NMOS self cascode MNK over the source MNS (both on bn). The switches sit next to the node and take their gate from the previous stage's node, so every stage is four devices on the current path plus the two cascodes. A MIM capacitor of about 40 fF loads each node, and with the devices on it a stage sees about 53 fF. The period is set by charging that node at the bias current, so the frequency follows I/(C vdd).

The load was 35 fF at first, which put the reference ring at 2.68 MHz at ss 1.08 V -40 C with bcs passives, where more current meets less capacitance, against the row's 2.5 MHz (design review DR27, doc/crossings.md). The slowest case, ff 1.32 V 125 C with wcs passives, gave 0.93 MHz, so the span of 2.87 fitted inside the row's 3.125 and only its centre was off. The load of 40 fF moves every frequency down by about 11%, and the passives configuration (signoff/passives.toml) holds the row at both crossings in CI. `signoff sim signoff/passives.toml fref --corner slow_bcs,fast_wcs` gave 0.84 MHz at fast_wcs 125 C and 2.38 MHz at slow_bcs -40 C, with the extracted core.

The self cascodes are there because the kit's devices have a poor output resistance. Without them the source's drain follows the stage node, and the copy of iin into the stage was 14 to 18% high in the first cut, by an amount that moved with the current. With them, MPS and MNS sit at a small, nearly constant drain voltage. ring_bias builds each diode as a replica of the stage's current path (replica switch, self cascode and source), so the diode sees the same drain voltages as the stage it feeds.

ring_bias's diodes reach bn and bp through 100 kOhm of rppd each, and 0.86 pF MIM capacitors hold bn (to vss) and bp (to vdd, so bp follows the supply). The resistors keep the stages' switching kicks on the capacitors and away from the diode nodes.

The first cut drove every switch through a sharpener, so that each stage tripped at a threshold independent of the current (design review DR6). We dropped it. A sharpened ring made ngspice stop with a timestep too small, and it took about three times the Newton iterations of the plain stage (doc/failures/ring-fixed-delay.md, attempt 3). The price is that a switch driven by a slow ramp trips at a gate voltage that moves with n UT ln(I), which curves the ratio and moves it with the supply. The own rows ring_curvature and ring_supply hold that, and both are open.

## Enable and start

With en low, ring_bias's replica switches open both diode branches, and bn is pulled to vss and bp to vdd through two long devices in series. In ring5, small long devices hold the odd stage nodes at vss and the even ones at vdd, so out is low and no current flows. When en rises, stage 1 is the only stage whose input disagrees with its output, so the ring starts at once. No off device sits on iin, so nothing leaks from the generator's output when hot (DR20).

## Sizes

| cell | device | W/L (um) | reason |
|---|---|---|---|
| ring5 | MPS, MNS | 2/1, 2/2 | sources, long for matching, same as ring_bias's MPD and MND |
| ring5 | MPK, MNK | 8/0.5 | self cascodes, W/L 8 and 16 times the source's |
| ring5 | MPW, MNW | 1/0.13, 0.5/0.13 | switches next to the node |
| ring5 | CL | MIM 5.1 x 5.1, 40 fF | sets the frequency, about 1.45 MHz at 0.4 uA at tt, centred between 0.8 and 2.5 MHz over the crossings |
| ring5 | MH | 0.15/1 | hold the nodes while en is low, long for low leakage when hot |
| ring5 | output inverters | 0.3/0.5 and 0.15/0.5, then 0.6/0.13 and 0.3/0.13 | the first sees the slow ramp of x5, the second drives one inv_1 input and 10 fF |
| ring_bias | MNDW, MNDK, MND | 0.5/0.13, 8/0.5, 2/2 | NMOS diode, a replica of the stage's pull-down |
| ring_bias | MNCW, MNCK, MNC | as above | copy of the diode into the PMOS diode |
| ring_bias | MPD, MPDK, MPDW | 2/1, 8/0.5, 1/0.13 | PMOS diode, a replica of the stage's pull-up |
| ring_bias | RFN, RFP | rppd 0.5/200, 100 kOhm | filters between the diodes and the rings |
| ring_bias | CBN, CBP | MIM 24 x 24, 0.86 pF | hold bn and bp against the stages' kicks |
| ring_bias | MOFFN1/2, MOFFP1/2 | 0.15/2 each, stacked | pull bn and bp off when en is low |

Wire loads are 2 fF on each stage node, 1 fF on each node inside a stage, and 1 to 3 fF on the output, enable and bias nets. The 1 fF inside each stage keeps every node of the ring away from femtosecond time constants.

## Results

All figures come from the schematic netlists with an ideal current into iin, from `signoff sim signoff/fentherm.toml ring_sweep --corner tt,slow_cold,fast_hot` at the commit that brought this ring, at a relative tolerance of 1e-5, with the first load of 35 fF. The README gives the figures of the present ring from the last CI run.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| reference ring at 0.4 uA, -40, 27 and 125 C | 1.682, 1.571, 1.413 MHz | 1.906, 1.897, 1.743 MHz | 1.404, 1.320, 1.218 MHz |
| delta = d I_ref / a at 27 C, from 0.2 and 1.6 uA | -4.9% | -1.4% | -4.6% |
| two rings alone, worst error after trim | 2.08 C (at -40 C) | 5.17 C (at -40 C) | 2.60 C (at 125 C) |
| two rings alone, ratio shift 1.08 to 1.32 V at 27 C | 0.55% | 3.06% | 1.98% |

Both own rows are far from their limits, most of all at slow_cold, where vdd less the switch threshold is smallest. doc/failures/ring-fixed-delay.md keeps the attempts.
