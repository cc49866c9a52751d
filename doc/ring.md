# Ring bias and ring oscillator

ring_bias turns the current a generator hands it into two gate voltages, bn and bp, and ring5 is a five-stage current-starved ring that runs on them. The same pair serves both rings: the reference ring at 0.4 uA and the PTAT ring at twice the PTAT current, about 0.8 uA at 27 C. The schematics are cells/ring_bias.sch and cells/ring5.sch, written by the device tables cells/ring_bias.tcl and cells/ring5.tcl (`make schematics`).

## Design

Each stage of ring5 is an inverter whose pull-up and pull-down are current sources, MPS (gate bp) and MNS (gate bn), each in series with a switch at its rail. A MIM capacitor of about 35 fF loads each stage node, and with the devices on the node each stage sees about 48 fF. Charging that node to the next stage's trip point at the bias current sets the delay, so the frequency follows I/(C vdd).

We put the switches at the rails, not next to the node. With the switch beside the node, the PMOS current source loses its headroom at ss 1.08 V, because the switch's source then sits one switch Vsg above the node. At the rail the switches are fully on, and ring_bias has a replica of each switch in its diode branches, so the small drop across a switch cancels. The replicas also serve as ring_bias's enable.

The NMOS devices of this kit have a poor Early voltage. An NMOS copy running at 0.5 V drain voltage against a diode at 0.25 V carried 25% extra current at 0.2 uA and 9% at 1.6 uA in a DC run, and that difference bends f(I). So every NMOS current source, in ring_bias and in the ring, is a self cascode, MNS under a wide cascode MNK with the same gate. All the bottom devices then sit at the same drain voltage of about 0.1 V.

The switches of a stage are driven from the previous stage's node through a sharpener. This is a pair of unstarved inverters: MAP and MAN are long, because they see the slow ramp of the stage node and would otherwise draw a large crowbar current, and MBP and MBN are minimum devices that give the next switches a fast edge (review item DR6). The output is a 6-transistor Schmitt trigger on the last stage node, followed by two inverters that drive one sg13g2_buf_1 input and about 10 fF of wire. The Schmitt trigger's inner nodes sp and sn carry 0.5 fF of wire load each, because with none its feedback snapped in femtoseconds and stopped ngspice (doc/failures/ring-timestep.md).

With en low, ring_bias's replica switches open, bn is pulled to vss and bp to vdd, and no current flows. In ring5, small long devices hold the odd stage nodes at vdd and the even ones at vss, so out is low. When en rises, stage 1 is the only stage whose input disagrees with its output, so the ring starts at once.

## Sizes

| cell | device | W/L (um) | reason |
|---|---|---|---|
| ring_bias | MND, MNC | 2/1 | same as the ring's MNS; short for a small channel charge, iin stays under 0.4 V at ss cold |
| ring_bias | MNDK, MNCK | 8/0.25 | self cascode at 16 times MND's W/L, so that MND and every copy share one drain voltage |
| ring_bias | MNDW, MNCW | 0.5/0.13 | replicas of the ring's NMOS switch, and the enable |
| ring_bias | MPD | 2/0.5 | same as the ring's MPS |
| ring_bias | MPDW | 1/0.13 | replica of the ring's PMOS switch, and the enable |
| ring_bias | MTIE | 0.3/0.13 | ties the diode's gate to iin, carries no DC current |
| ring_bias | CBN, CBP | 24 x 24 MIM, 0.86 pF | hold bn and bp against the stages' switching; CBP goes to vdd so that bp follows the supply |
| ring5 | MPW, MNW | 1/0.13, 0.5/0.13 | switches at the rails, fully on |
| ring5 | MPS | 2/0.5 | copy of MPD |
| ring5 | MNK, MNS | 8/0.25, 2/1 | copies of MNDK and MND |
| ring5 | CL | 4.8 x 4.8 MIM, 35 fF | sets the frequency |
| ring5 | MF | 0.15/1 | hold the stage nodes when off; long for low leakage when hot |
| ring5 | MAP, MAN | 0.2/1, 0.15/1.3 | first sharpener inverter, long for crowbar current |
| ring5 | MBP, MBN | 0.3/0.13, 0.15/0.13 | second sharpener inverter, fast edge into the switches |
| ring5 | Schmitt | 0.3/1 PMOS, 0.15/1 NMOS, feedback 0.15/0.5 | input is the slow last stage node |
| ring5 | output inverters | 0.3/0.15 and 0.6/0.3, L 0.13 | drive one buf_1 input and 10 fF |

Wire loads (cparasitic) are 2 fF on each stage node, 1 fF on each sharpener output, 1 to 3 fF on the buffer, enable and bias nets.

## Results

All figures come from the schematic netlists (build/xschem/ring_bias.spice and ring5.spice), with iin fed from an ideal current source in the bench. The frequency, supply and current runs use the dev decks in /work/dev/runs/ring (run.py builds them, benches.py runs them, the log is benches.log), with one sg13g2_buf_1 and 10 fF on out. The current sweep is benches/ring_sweep.sp, run at tt with the header and netlists prepended (/work/dev/runs/ring/sweep/ring_sweep_tt.log).

### Frequency

At 0.4 uA and 1.2 V, tt 27 C, the reference ring runs at 1.372 MHz. At 0.8 uA it runs at 2.600 MHz.

Reference ring at 0.4 uA (benches.py, each corner's header; vdd 1.2, 1.08 and 1.32 V for tt, slow_cold and fast_hot):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 1.414 MHz | 1.372 MHz | 1.351 MHz |
| slow_cold | 1.384 MHz | 1.363 MHz | 1.355 MHz |
| fast_hot | 1.422 MHz | 1.373 MHz | 1.317 MHz |

The ring starts after en rises in each of these nine runs. At tt 27 C the frequency at 0.4 uA is 1.475 MHz at 1.08 V and 1.281 MHz at 1.32 V.

### Current sweep

ring_sweep.sp at tt, frequency in MHz:

| iin (uA) | -40 C | 0 C | 27 C | 100 C | 125 C |
|---|---|---|---|---|---|
| 0.2 | 0.7359 | 0.7198 | 0.7130 | 0.7046 | 0.7063 |
| 0.283 | 1.0227 | 1.0007 | 0.9911 | 0.9786 | 0.9779 |
| 0.4 | 1.4143 | 1.3857 | 1.3720 | 1.3531 | 1.3507 |
| 0.566 | 1.9495 | 1.9125 | 1.8940 | 1.8649 | 1.8592 |
| 0.8 | 2.6724 | 2.6254 | 2.6015 | 2.5575 | 2.5482 |
| 1.131 | 3.6484 | 3.5875 | 3.5541 | 3.4910 | 3.4729 |
| 1.6 | 4.9572 | 4.8812 | 4.8417 | 4.7439 | 4.7171 |

| figure | -40 C | 0 C | 27 C | 100 C | 125 C |
|---|---|---|---|---|---|
| d ln f / d ln I at 0.4 uA | 0.931 | 0.934 | 0.934 | 0.930 | 0.927 |
| d ln f / d ln I at 0.8 uA | 0.905 | 0.909 | 0.909 | 0.906 | 0.903 |
| d from 1/f = a/I + d | 42.3 ns | 41.3 ns | 41.6 ns | 44.5 ns | 47.2 ns |
| delta = d I_ref / a | 6.40% | 6.11% | 6.10% | 6.45% | 6.87% |

A two-point fit at 0.2 and 1.6 uA (dev deck delta.py) gives delta 7.0% at slow_cold and 4.2% at fast_hot.

With I_ref at 0.4 uA and I_ptat at 0.8 uA T/300.15 K, the same deck forms the frequency ratio and trims it linearly at 0 and 100 C:

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| ratio | 1.5018 | 1.8961 | 2.4313 |
| error after trim | -2.13 C | +1.10 C | -1.60 C |

This is far outside the 0.4 C target (see open problems).

### Supply sensitivity

At tt 27 C (benches.py), the ratio of a 0.8 uA ring to a 0.4 uA ring is 1.8855 at 1.08 V, 1.8953 at 1.2 V and 1.9017 at 1.32 V. That is a change of 0.86% across the supply range, against a target of 0.1%.

### Supply current

The core column is the vdd current of ring_bias and ring5 without the sharpeners and the output buffer, which the dev copy of ring5 puts on a supply of their own. iin comes from the generator and is not counted. Runs at tt 27 C 1.2 V (benches.py):

| iin | core | sharpeners and buffer | total |
|---|---|---|---|
| 0.4 uA | 0.946 uA | 1.049 uA | 1.995 uA |
| 0.8 uA | 1.826 uA | 1.138 uA | 2.964 uA |
| en low | 1.7 nA | 0.3 nA | 2.0 nA |

The sharpeners and buffers of both rings together draw 2.19 uA at tt. Those of the 0.4 uA ring alone draw 0.34 uA at slow_cold -40 C and 2.9 uA at fast_hot 125 C. With en low, out is 0 V, the odd stage nodes are at vdd, the even ones at vss, bp is at vdd and bn at vss.

iin sits at 0.253 V at 0.4 uA at tt 27 C, and at 0.354 V (0.4 uA) and 0.378 V (0.8 uA) at slow_cold.

## Open problems

- The fixed delay of about 42 ns is ten times the 1% budget, and it is not the sharpener, whose lag is under 1 ns. Dev runs show that the charge in the source devices' channels and internal nodes is exchanged with the stage node at every switching. This charge grows with the inversion level, so it acts like a fixed time, and the trim cannot remove it. Shorter source devices reduced it, and the self cascode removed most of the NMOS copy error, but long devices are then needed again for the Early voltage. Buffering bp and bn ideally in a dev run did not change the frequency, so the bias nodes' ripple is not the cause. The next step is a stage that keeps its source devices' drains at a fixed voltage while they are switched off, for example current steering into a shared dummy node.
- The supply shift of the ratio, 0.86%, comes from the same fixed delay, since d/a moves with vdd.
- The sharpeners and buffers of both rings draw 2.19 uA at tt against about 2 uA. Together with the cores, the two rings and their biases draw about 5 uA, about 6 uW, which keeps the analog power under 20 uW but exceeds the 10 uW design target.
