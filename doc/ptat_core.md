# PTAT core

ptat_core makes the PTAT current of Fentherm. M4 and M5, sixteen unit copies of it, share the gate n4 and have their bulks on vss. R_P (five rppd units) sits between the common source of M5 and the source of M4, so with equal branch currents the drop across R_P is UT ln 16 in the ideal case (review item DR7). Both devices are cascoded from one bias, bnc, so they see the same Vds at every corner (DR8). A cascoded copy of four PTAT mirror units hands twice the branch current to the ring bias through iout, and the cell exports bp and bpc for the OTA tail and the reference generator's precharge.

The schematic cells/ptat_core.sch and its symbol are written by cells/ptat_core.tcl, which holds the device table. Run `tclsh cells/ptat_core.tcl` after a change and commit the three files together.

| port | dir | meaning |
|---|---|---|
| vdd, vss | inout | supply |
| en | in | analog enable from the controller, at vdd level |
| bp, bpc | out | PTAT mirror gate and cascode gate, one unit carries 0.2 uA at tt 27 C in the ideal case |
| iout | out | four cascoded mirror units, twice the branch current |

## How it works

Each branch is fed by two PTAT mirror units (2/16 um with a 2/2 um cascode on bpc). The R_P branch holds the wide-swing PMOS diode, so bp sits on the drains of its cascodes.

M4 and every unit of M5 are 20/1 um. At 0.45 uA in M4 that is W/L 20, so the inversion coefficient is under 0.1 at every corner, and L is 1 um for matching. M5 and its cascode are each one kit device with m=16, so that ngspice evaluates one device in place of sixteen. The kit scales mismatch with m, and the sixteen units drawn in common centroid with M4 will merge into that device in LVS.

The cascodes are unit devices of the same size, one on M4 (MN4C) and sixteen on M5 (MN5C to MN5C_15), all on bnc. In weak inversion with the bulk on vss, a device's source voltage is set by its gate voltage and its current density alone. MN5C runs at one sixteenth of MN4C's density, so d5 sits UT ln 16 above x4, which is exactly how far s5 sits above the source of M4. M4 and M5 therefore see the same Vds to first order, however vdd and temperature move. The drop that sets this Vds comes from MBN, a weak-inversion unit-style diode whose source sits on R_B (sixteen rppd units). R_B carries the MBN and MBS currents, which are PTAT, so Vds of M4 and M5 is about 9.5 UT at every corner.

M4 and R_P return to q, which R_Q (two rppd units) lifts by about 80 mV at tt. We did this because at ff 125 C M4 needs a gate voltage slightly below its source at its own current, and n4 cannot go below vss. The pair's relation depends only on the difference between the two sources, so R_Q does not change V(R_P). R_Q cannot grow further. At ff 1.08 V 125 C bp sits 0.58 V above vss, and the R_P branch below it leaves MN5C only 81 mV, so a third unit crushes that branch and drops the PTAT current by 10% (doc/crossings.md).

The M4 branch's high-impedance node is y4, on top of MN4C. A source follower from y4 to n4 cannot close the loop here. y4 must sit 8 UT above x4, so about 17 UT above q, while n4 is a gate voltage that falls with temperature, and the shift between them grows by about 0.25 V from ss -40 C to ff 125 C. We close the loop through a small amplifier instead. MA, a PMOS in strong inversion with its gate on y4, feeds the mirror MDA and MD, and MD pulls n4 down against MU, eight copies of MBP of about 50 nA each at tt. MUA, seven more copies, feeds its current into MDA beside MA, so MA carries about one copy and y4 sits one MA Vsg below vdd, which stays within the window at ss -40 C and ff 125 C. CC splits the two poles of this loop. MD may sit in triode at ff 125 C, which only lowers the loop gain, since its current never enters either branch.

The pull-up on n4 closes a second, positive loop inside the first. When n4 rises, M5 draws more, bp falls, bnc rises, MBS draws more, bpc falls and MU pulls n4 up harder. With MA's gate held, n4 sees only the output conductance of MD, so with one MU this loop had a gain of 2.2 at tt and 3.3 at slow_cold. The outer loop then had a pole in the right half plane and was stable only conditionally (DR19). With MUA beside MA, a change of bpc moves MU's eight copies and MUA's seven together, so n4 sees the difference of one copy, while MD's conductance is that of all eight.

MD and MDA must carry the same current, or MA's share moves. At ff 125 C the NMOS threshold is so low that MDA, a diode, sits at about 2 UT, where a weak-inversion device has not saturated. With six and five copies and 4/4 um units, MDA sat at 65 mV against MD's 92 mV at ff 1.08 V 125 C, copied 12% less, and left MA 15 nA in place of one copy of 56 nA. y4 then rose to 0.755 V, MP4A's cascode fell into deep triode, and the loop's DC gain fell to 13 dB (design review DR36). Eight and seven copies of MBP and two units of 4/6 um each lift a to n4 there, and MA is back at one copy. The extra copies also lower the inner loop, since one copy is now an eighth of MD's current. CC went from 10 to 12 um to take back the margin at tt that the larger gates on a cost.

The spare copy that pulls n4 up when MA turns off is a seventh of MUA's current, where it was a fifth, and with 4/1 um units the pair's mismatch cancelled it in two samples of thirty (doc/failures/ptat-mirror-mismatch.md). With 48 um2 of gate a side in place of 32, the copy error falls from about 3% to about 2.5% at one sigma by area alone, so the spare copy stands about six sigma away, against about seven before.

bpc comes from MBP, a long PMOS diode fed by MBS, a quarter copy of MBN.

## Start-up

With en high, st is pulled up weakly by MSW, six long PMOS devices in series (about 8 nA), and pulled down by MSS as soon as bnc is up. While the core is at zero, bnc is low, st rises, and MSI and MSI2 pull bp and bpc down until the core runs. Both injectors have their sources on si, which goes to vss through MSIC. CK lifts st at the rise of en, so the first start does not wait for MSW. The loop re-arms by itself if the core collapses while en stays high.

Cutting the source of MSIC from vss removes the whole start-up. This is the planted fault for the startup bench (DR4). With it cut, the core stays at zero after the supply ramp at tt and at ss -40 C, but not at ff 125 C or ss 125 C (see open problems).

### Start-up bench

The startup bench ramps the supply over 10 us through 2 Ohm and the board's 10 nF of decoupling, raises en at 12 us in 10 ns and runs to 80 us with both generators, both ring biases and both rings running from en, since the rings' kickback on bp and bn is part of the settling. It writes the two generator currents and st into currents.txt, and scripts/startup.tcl turns them into figures by these rules (DR21).

- The settled value of each current is its mean over the last 10 us, and the drift over those 10 us is printed as a share of it.
- A current whose settled value lies more than 3% from its design value has not started. The design value comes from the core's equation, 2 UT V(R_P)/UT over five rppd units, with V(R_P)/UT taken as 3.006 at 27 C falling to 2.963 at 125 C as the bare pair gives it, and the reference current is vref over 21 units.
- st must end below a tenth of vdd, or the start-up is still injecting.
- A current that has not started, or a run that ends with st high, is charged the whole run after enable, so the row fails with a figure. Otherwise the settling time is the last time the current leaves a band of 1% around its settled value, interpolated between samples.

tests/startup.test checks these rules on written logs: a settled pair of currents with known settling times (7.47 and 12.44 us), a flat zero trace, a current that drifts 2% over the run (66.75 us, 0.151% drift), a run with st high at the end, design values 4% away on either side, and garbled, short and missing logs, which must fail.

The figures below come from the CI run of .ci/run on a clean clone of the commit "Supply tests' headers carry the tolerance line that signoff writes", with the extracted core and the deck at gear 1e-3, with the rings running. Every current lies within 1.8% of its design value and st ends below 1 mV.

| corner, temperature | PTAT settled, design | reference settled, design | settling PTAT, reference | CPU time |
|---|---|---|---|---|
| tt, -40 C | 0.7156, 0.7095 uA | 0.4148, 0.4119 uA | 12.21, 11.29 us | 104 s |
| tt, 125 C | 1.1498, 1.1387 uA | 0.4036, 0.3999 uA | 10.44, 10.18 us | 113 s |
| slow_cold, -40 C | 0.6419, 0.6451 uA | 0.3773, 0.3746 uA | 20.80, 26.29 us | 70 s |
| slow_cold, 125 C | 1.0289, 1.0353 uA | 0.3672, 0.3636 uA | 11.96, 11.69 us | 98 s |
| fast_hot, -40 C | 0.7979, 0.7881 uA | 0.4605, 0.4576 uA | 8.95, 8.37 us | 78 s |
| fast_hot, 125 C | 1.2865, 1.2649 uA | 0.4473, 0.4443 uA | 9.09, 8.03 us | 106 s |

The design values in that table are the corrected ones. The constant 3.0 UT used before put the PTAT design value 3.3% under the settled current at fast_hot -40 C, so that run read as not started.

## Loop stability

The ptat_loop bench measures the loop around M4 by Middlebrook's double injection at MA's gate. It cannot place a probe inside the product cell, so cells/ptat_core.tcl also writes ptat_core_loop, a bench copy from the same device table in which the gates of MA and of MU and MUA are ports of their own (ma and mu). Every device and node is otherwise the same as in ptat_core, which keeps only wires there. The bench joins ma to y4 and mu to bpc through zero-volt probes and loads bp, bpc and iout with ref_gen and the two ring biases, as in fentherm_analog. Its operating point is the end of a 100 us transient from zero, checked by a 20 us transient that must not move n4, y4 or bp by 1 mV, as in the reference loop bench.

The inner loop is found from two voltage injections, one at each probe. The gates draw no current at low frequency, so the two runs give the transfer from (ma, mu) to (y4, bpc) with both loops open, and its term from mu to bpc is the inner loop with MA's gate held. The bench prints it at 1 Hz as inner_loop_gain, and prints phase_margin_deg only when it is under 1, the operating point has settled and the DC loop gain is at least 20 dB. That gain limit is lower than the reference loop's because MD sits in triode at fast_hot, and the loop only holds y4, while M4's current is held by KCL at y4 whatever the gain.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin | 66.0 deg | 71.0 deg | 77.7 deg |
| DC loop gain | 63.0 dB | 70.3 dB | 33.1 dB |
| unity gain | 246 kHz | 161 kHz | 235 kHz |
| inner loop gain at DC | 0.56 | 0.68 | -0.07 |
| R_P branch current | 0.4484 uA | 0.3213 uA | 0.6430 uA |
| CPU time of the run | 11 s | 13 s | 11 s |

These figures come from `signoff sim signoff/fentherm.toml ptat_loop --corner tt,slow_cold,fast_hot` on a working copy that held the PTAT core of the commit "Ring stage with a sharpener as its own leaf, cascoded feed and copy ratios in ring_sweep, supply bench over five supplies at three temperatures, numerics target, PTAT loop sizes for ff 125 C, propagated clocks after CTS, model refit", with eight copies in MU, seven in MUA, MD and MDA as two 4/6 um units each, CC of 12 by 12 um, and the extracted capacitance of each net on ptat_core_loop as wire loads. The same run at the commit "One number pattern in measure.tcl for the model and datasheet scripts", with six and five copies, two 4/4 um units and CC of 10 by 10 um, gave margins of 60.2, 65.3 and 73.0 deg, DC loop gains of 63.6, 73.5 and 32.7 dB and inner loop gains of 0.57, 0.75 and -0.03. The new sizes also raised the margin at ff 1.08 V -40 C from 55.0 to 61.7 deg and at tt -40 C from 58.9 to 65.4 deg, in the same bench with the temperature set there. They add four copies of MBP to the supply current, about 0.19 uA at tt (0.23 uW at 1.2 V), and the core's area grew from 23,916 to 27,317 um2. The bench's settling check moves y4 by up to 0.35 mV at slow_cold, against 0.07 mV before and the 1 mV limit, since the loop is slower.

Earlier, with two 4/1 um units in MD and MDA and the schematic with 1 to 4 fF of estimated wire loads, the margins were 71.7, 74.9 and 78.1 deg and the inner loop gains 0.38, 0.56 and -0.03, in `signoff sim signoff/fentherm.toml ptat_loop --corner CORNER`. Before MUA came in, with one MU and MDA and MD at 1/1 um, the same bench gave margins of 68.5 deg at tt and 64.3 deg at fast_hot with inner loop gains of 2.16, 3.30 (slow_cold) and 0.06, and R_P branch currents of 0.4484, 0.3213 and 0.6420 uA. MUA moved the PTAT current by less than 0.1% and added ten copies of MBP to the supply current, about 0.48 uA at tt (0.58 uW at 1.2 V), against the 20 uW row. At fast_hot it lifted y4 from 0.78 to 0.82 V. The present sizes bring y4 there down to 0.68 V, and MP4AC, in triode since before MUA, sits 0.13 V below its Vdsat at ff 1.32 V 125 C (see Open problems).

## Enable

With en low, bp, bpc and y4 go to vdd, n4 and bnc go to vss, and st is cleared. MQS opens the common return of all core branches under R_Q, because at ff 125 C the pair and its cascodes conduct hundreds of nA with their gates on vss.

## Sizes

| device | W/L (um) | why |
|---|---|---|
| M4, M5 (m=16) | 20/1 each unit | W/L 20, inversion coefficient under 0.1, K = 16 as one kit device of sixteen units in the schematic, sixteen drawn units in the layout |
| MN4C, MN5C (m=16) | 20/1 each unit | one and sixteen units, so Vds of M4 equals Vds of M5 |
| RP1 to RP5 | rppd 0.5/68 each | R_P, the same unit as R_R |
| RQ1, RQ2 | rppd 0.5/68 each | lift q so n4 stays above vss at ff 125 C |
| RB1 to RB16 | rppd 0.5/68 each | PTAT drop for bnc, about 8 UT |
| MBN | 2/1 | weak diode on R_B |
| MBS | 0.5/1 | quarter of MBN, about 50 nA into MBP |
| MBP | 0.35/64 | long diode for bpc |
| MP4A/B, MP5A/B, MO1 to MO4, MBU | 2/16 | PTAT mirror unit |
| cascodes of the above | 2/2 | unit cascode on bpc |
| MA | 0.15/8 | strong inversion, holds y4 about 0.6 V below vdd |
| MDA, MD (m=2) | 4/4 each unit | loop mirror, wide so that a sits near n4, long so that the spare copy of MU stands about seven sigma of mismatch away; MD may sit in triode |
| MU (m=6) | 0.35/64 each unit | six copies of MBP, pull-up on n4 |
| MUA (m=5) | 0.35/64 each unit | five copies of MBP into MDA, so bpc reaches n4 through one copy only |
| CC | cap_cmim 10/10 | splits the poles of the M4 loop |
| MSW to MSW_5, MSWE | 0.15/100, 0.15/0.13 | weak pull-up on st, about 8 nA, and its enable |
| MSS | 0.3/1 | clears st once bnc is up |
| MSI, MSI2 | 0.15/8, 0.3/2 | injectors on bp and bpc, MSI long for its leakage |
| MSIC | 0.3/0.13 | source of both injectors, the start-up cut |
| CK | cap_cmim 8/8 | lifts st at the rise of en |
| MQS | 4/0.13 | opens the core return while off |
| enable switches | 0.3/0.13 | pull bp, bpc, y4 up and n4, bnc down while off |
| MS4 | 0.15/4 | clears st while off, weak so that it cannot drain CK's kick during the en edge (doc/failures/startup-kick.md) |

## Results

The figures in this section predate the change of MU, MD and MDA under Loop stability, which moves the PTAT current by less than 0.1%.

All figures come from the schematic netlist (build/xschem/ptat_core.spice) with iout into an NMOS diode of 1/4 um, and bp and bpc loaded by one OTA tail unit and three precharge units, each into a diode-connected NMOS. The decks were dev runs that are not part of the project: an operating point whose nodeset comes from the end of a start-up run at the same corner, a start-up run after a supply ramp, a restart run that collapses the core and releases it with en high, an off run with en low, and a sweep of the bare pair. Where the start-up or restart run stopped on 'timestep too small' at ff 125 C, we reran it with a 20 ns maximum step. ss 125 C uses the slow_cold header with the temperature set to 125 C.

| figure | value | run and corner |
|---|---|---|
| M4 and M5 currents | 0.448 uA each | operating point, tt 27 C 1.2 V |
| iout | 0.896 uA | operating point, tt 27 C 1.2 V |
| bp, bpc, bnc | 0.661, 0.438, 0.474 V | operating point, tt 27 C 1.2 V |
| y4, x4, n4, q | 0.645, 0.328, 0.202, 0.081 V | operating point and start-up run, tt 27 C 1.2 V |
| V(R_P)/UT | 3.006 | start-up run, tt 27 C 1.2 V |
| Vds of M5 and M4 | 0.245 and 0.247 V, 9.5 UT | operating point, tt 27 C 1.2 V |
| cell supply current, iout included | 2.17 uA | operating point, tt 27 C 1.2 V |
| V(R_P)/UT | 3.063, 3.042, 3.025, 3.006, 2.992, 2.981, 2.971, 2.963 at -40, -20, 0, 27, 50, 75, 100, 125 C | start-up run, tt 1.2 V |
| bare pair V(R_P)/UT, equal Vds of 0.3 V | 3.061, 3.006, 2.964 at -40, 27, 125 C | bare pair sweep, tt |
| trimmed residual at 0 and 100 C | +0.29, +0.13, -0.12, -0.16, -0.12, +0.24 C at -40, -20, 27, 50, 75, 125 C | two-point fit on the start-up runs, tt 1.2 V |
| iout at 1.08, 1.2, 1.32 V | 0.89559, 0.89585, 0.89607 uA, +0.053% | start-up run, tt 27 C |
| start-up, en to iout within 1% | 7.5, 8.5, 3.7, 7.9 us | start-up run, tt, ss -40 C, ss 125 C; start-up run with a 20 ns step, ff 125 C |
| start-up cut, iout at 60 us | 18 pA, 4.7 pA | start-up run with a 100 ns edge on en, tt; ss -40 C |
| start-up cut, iout at 60 us | 1.27 uA and 1.03 uA, the core starts without it | start-up run with a 20 ns step, ff 125 C; start-up run with a 100 ns edge on en, ss 125 C 1.08 V |
| restart with en high, within 1% after the collapse is released | 12.5, 17.4, 9.8 us | restart run, tt, ss -40 C; restart run with a 20 ns step, ff 125 C |
| restart with the start-up cut, iout at 80 us | 0.83 uA (still rising), 3.5 pA, 1.27 uA | restart run, tt, ss -40 C; restart run with a 20 ns step, ff 125 C |
| start-up sense current (MSW) | 8.6, 7.3, 7.9 nA | operating point, tt, ss -40 C, ff 125 C |
| injector leakage (MSI) | 0.03 nA, 0.00 nA, 4.8 nA | operating point, tt, ss -40 C, ff 125 C |
| supply current with en low | 0.79 nA, 0.04 nA, 66 nA | off run, tt, ss -40 C, ff 125 C |

Margins of the devices that must stay saturated, as Vds less PSP's vdss and Vds less 8 UT, in volts, from the operating point runs.

| device | ss -40 C 1.08 V | ff 125 C 1.32 V | tt 27 C 1.2 V | ss 125 C 1.08 V |
|---|---|---|---|---|
| M5 | +0.106 / +0.030 | +0.181 / +0.048 | +0.136 / +0.038 | +0.128 / -0.006 |
| M4 | +0.107 / +0.032 | +0.182 / +0.051 | +0.138 / +0.040 | +0.148 / +0.015 |
| MN5C | +0.114 / +0.038 | +0.143 / +0.011 | +0.149 / +0.050 | -0.109 / -0.243 |
| MN4C | +0.184 / +0.109 | +0.200 / +0.069 | +0.208 / +0.110 | -0.008 / -0.141 |
| MP5A (unit) | +0.030 / +0.022 | +0.194 / +0.187 | +0.120 / +0.114 | +0.053 / +0.035 |
| MP5AC (diode cascode) | +0.289 / +0.223 | -0.155 / -0.235 | +0.094 / +0.011 | +0.106 / -0.007 |
| MP4A | +0.030 / +0.022 | +0.220 / +0.213 | +0.120 / +0.114 | +0.053 / +0.035 |
| MP4AC | +0.277 / +0.211 | -0.125 / -0.219 | +0.110 / +0.027 | +0.084 / -0.030 |
| MO1 | +0.030 / +0.023 | +0.254 / +0.247 | +0.121 / +0.115 | +0.054 / +0.035 |
| MO1C | +0.405 / +0.339 | +0.310 / +0.201 | +0.399 / +0.316 | +0.227 / +0.114 |
| MBUC | +0.307 / +0.241 | +0.174 / +0.066 | +0.281 / +0.198 | +0.110 / -0.003 |

## Layout

layout/ptat_core.tcl draws the cell in Magic with the kit's device generators and writes build/layout/ptat_core.gds (`make layout`). layout/extblock.py then adds the EXTBlock layer over the rppd units, which Magic leaves out. layout/plot.py draws doc/ptat_core_layout.png from the GDS.

![ptat_core layout](ptat_core_layout.png)

The picture is written by `make layout_plot` (layout/plot.py).

### Floorplan

The cell is 139.6 by 195.6 um, 27,317 um². A strip of Metal4 spines runs up its left side, one for each net that leaves a row, and the two MIM capacitors sit over it. The NMOS devices and the resistors fill the lower part inside a p+ ring, and the PMOS devices fill the upper part inside an n-well with an n+ ring.

Devices stand in rows. Source and drain straps leave a row on Metal2 on the side away from the gates, gate straps leave on the gate side, and each strap ends on a Metal3 track of its net in the channel between two rows. Where two rows face each other with the same net on the same column, the strap runs straight through from one to the other. Tie strips run through the channels, so every part of the NMOS diffusion is within 13 um of a substrate tie and every PMOS within 20 um of an n-well tie.

| part | place | contents |
|---|---|---|
| pair row | bottom left | M4 and sixteen M5 units, one dummy at each end, gates down |
| cascode row | above the pair | MN4C and sixteen MN5C units, turned by 180 degrees, so each pair drain meets its cascode source straight up |
| small NMOS row | above the cascodes | MDA, MD, MD, MDA in that order, then MBN, MBS, start-up and enable switches, MQS |
| resistor array | bottom right | R_B, R_P and R_Q, 23 rppd units of 0.5 by 68 um with two dummies at each end |
| PTAT mirror | above the p+ ring | three rows of five slots, each a 2/16 unit with its 2/2 cascode above it |
| long PMOS | above the mirror | MU, MUA and MBP, twelve rows of 0.35/64 in pairs that share a channel, with MA and the enable PMOS beside the first |
| start-up pull-up | top | the six MSW devices in series, every other one turned, with MSWE at the end |
| capacitors | over the spines | CC 10 by 10 um and CK 8 by 8 um |

### Matching patterns

M4 (4) sits in the middle of the sixteen M5 units (5), and MN4C (c) in the middle of the sixteen MN5C units (C) directly above, with dummies (d) at the ends.

```
d C C C C C C C C c C C C C C C C C d
d 5 5 5 5 5 5 5 5 4 5 5 5 5 5 5 5 5 d
```

Each mirror slot is a unit with its cascode. The centroids of the MP5 pair, the MP4 pair, the four MO units and MBU all fall on the middle slot of the middle row, and the outer slots hold dummies.

```
d  MO3   MP5B  MO4   d
d  MP4A  MBU   MP4B  d
d  MO1   MP5A  MO2   d
```

The resistor units form one array in the order below, joined in series at alternate ends.

```
d d RB1 ... RB16 RP5 RP4 RP3 RP2 RP1 RQ1 RQ2 d d
```

### Checks

`make layout` runs the script and `make extract` runs `signoff run signoff/ptat_core.toml --only drc,lvs,pex,spec`, which checks the GDS with the kit's KLayout deck, matches it against the schematic with Magic and netgen, extracts it with capacitance only, and simulates the core's own rows on that netlist. CI runs the whole configuration.

| check | result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS, Magic and netgen | 75 devices and 6 ports match |
| area | 27,317 um2, 139.6 by 195.6 um |
| extracted wiring capacitance | 1,582 fF |

The schematic carried estimated wire loads (cap_cpara) until the core was drawn. signoff refuses them in LVS as ideal elements that cannot be drawn, and the extracted netlist replaces them, so the product cell has none now. The loop bench's copy ptat_core_loop cannot be extracted, and carries each net's total capacitance from the extracted netlist instead.

Most of the extracted capacitance sits between the supplies and the mirror gates. bpc has 305 fF, of which 239 fF goes to vdd, mostly from the gate contacts along the 64 um gates of MU, MUA and MBP. bp has 256 fF, n4 112 fF and y4 74 fF, against the 3, 4 and 2 fF that the estimated wire loads assumed. These are small beside the gate capacitance on bp, bpc and n4, but y4's 74 fF sits on the loop's high-impedance node beside CC.

### Own rows

signoff/ptat_core.toml holds two rows on the core alone, with iout into a replica of ring_bias's input and bp and bpc into four OTA tail units (benches/ptat_core.sp). Its mismatch row is the fixed-seed mismatch run of the PTAT generator in `make corners`.

| row | limit | extracted | schematic | run |
|---|---|---|---|---|
| vrp, V(R_P)/UT at 27 C | 2.95 to 3.06 | 3.005, 2.971, 3.018 | 3.005, 2.971, 3.018 | tt, slow_cold, fast_hot |
| vrp_mismatch (stretch), sigma over mean of V(R_P)/UT, 30 seeds | at most 0.0063 | 0.0120 | 0.0091 | tt |

The extracted figures come from the CI run of .ci/run on a clean clone of the commit "Supply tests' headers carry the tolerance line that signoff writes", the schematic ones from `signoff sim signoff/ptat_core.toml ptat --schematic --corner tt,slow_cold,fast_hot` and `signoff sim signoff/ptat_core.toml ptat --schematic --corner tt --samples 30` on the same circuits. The mismatch row is missed. The extracted and schematic figures differ by more than the layout could explain, and with a hundred seeds (`--samples 100`) they are 0.0090 and 0.0102, so the difference is the sampling error of thirty seeds, about 13% at one sigma. Before the PTAT loop sizes of design review DR36 both gave 0.0091 at thirty seeds. Most of it is M4's threshold mismatch, which moves V(R_P) by its full value over the slope factor; a 20 by 1 um device has about 0.9 mV of sigma in this kit, 0.027 UT, while the sixteen M5 units average theirs down by four. A four times larger M4 and M5 unit would halve it.

## Open problems

- V(R_P)/UT is 3.006 at 27 C, 8.4% above ln 16, so each branch carries 0.448 uA and iout 0.896 uA instead of 0.41 and 0.82 uA. The bare pair in this kit's PSP model gives the same value with equal Vds and deep weak inversion, so the excess is the model's, not the circuit's. Going to R_P of 5.5 units, or a branch ratio of 4 to 5, would bring the current back. The change over temperature, from 3.063 to 2.963, is also the bare pair's, and the trimmed residual stays within 0.3 C.
- At ff 125 C the unit's Vsg of 0.50 V cannot hold 8 UT on both a unit and its cascode. MBP's Vsg grows with temperature, so the units take 0.46 V there and the diode cascodes MP5AC and MP4AC fall into triode. A bpc bias that tracks the unit's saturation voltage is the next step.
- At ss 125 C and 1.08 V, MN5C and MN4C are in triode and M5 sits at 7.8 UT. V(s5), Vds of M5 and the unit's Vsg leave no room for the cascode there.
- With the start-up cut, the core starts by itself at ff 125 C and ss 125 C, because M4, M5 and MBS conduct with their gates on vss there. After a forced collapse with the start-up cut, the core also returns at tt within 80 us. With the planted fault no_startup and the rings held off, the startup script charges the whole run at -40 C (both currents at zero, st at 1.14 V at tt and 1.19 V at fast_hot), while at 125 C the core starts by leakage and settles in 33.7 us at tt and 29.2 us at fast_hot, inside the row. The fault is therefore caught cold only.
- MSI leaks 4.8 nA into bp at ff 125 C, which lifts the M4 branch current by 0.7% there.
- Supply current with en low is 66 nA at ff 125 C.
- At ff 1.08 V 125 C with bcs passives the loop around M4 kept only 13 dB of DC gain with six and five copies in MU and MUA, so the ptat_loop bench printed no margin there. With the present sizes it keeps 29.9 dB and 78.9 deg, and n4 still sits at 94 mV, with MD in triode (doc/crossings.md, section "The PTAT loop at fast_hot_low").
