# Crossings of the ranges

The CI corners move process, supply, temperature and passives together. slow_cold is ss at 1.08 V and -40 C with wcs passives, and fast_hot is ff at 1.32 V and 125 C with bcs passives. A circuit can fail where the ranges cross instead, for example when a slow device meets a high supply, or when a low resistor raises a current that a small capacitor then has to carry. Before the corners count as closed, the specification asks for each block's shortest bench to run once at the crossings that its ranges allow (slow and cold, fast and hot at low supply, passives against transistors). These runs are not part of CI.

## Corners

crossings/fentherm_crossings.toml includes signoff/fentherm.toml and adds four corners. It sits outside signoff/ so that CI, which runs every configuration in that folder, does not pick it up. signoff adds included files together and lets none override another, so the configuration only adds corners and inherits the rows, benches and [spice] options unchanged.

| corner | process | vdd | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| fast_wcs | ff | 1.32 V | 125 C | wcs |
| slow_bcs | ss | 1.08 V | -40 C | bcs |

The two passive crossings keep the temperature that goes with their process, because loop and ptat_loop run at the corner's temperature. The rows of fref (-40, 27 and 125 C) and startup (-40 and 125 C) set their own temperatures at every corner, so the case of design review DR27 (1.08 V, -40 C, bcs passives) is covered at both ss and ff.

## Benches

Each block's shortest bench runs at each crossing:

| bench | block | row | limit |
|---|---|---|---|
| fref | reference ring with the whole analog core | ref_frequency | 0.8 to 2.5 MHz |
| loop | reference generator's OTA loop | phase_margin | at least 55 deg |
| ptat_loop | PTAT core's amplifier loop | ptat_margin | at least 55 deg |
| startup | both generators after a supply ramp | startup | at most 50 us |

`make crossings` runs

```
signoff sim crossings/fentherm_crossings.toml fref loop ptat_loop startup \
    --corner slow_cold_high,fast_hot_low,fast_wcs,slow_bcs -j 3 --out build/crossings
```

and keeps its printed figures in build/crossings.txt. The whole run takes about 16 minutes on three cores.

The trim bench runs at fast_hot_low alone, since it costs about ten runs of the fref bench and design review DR36 asks for it only at the crossing where the PTAT core has the least room:

```
signoff sim crossings/fentherm_crossings.toml trim --corner fast_hot_low --out build/crossings_trim
```

## Results

Every figure below comes from the runs named above on a working copy that held the PTAT core of the commit "Ring stage with a sharpener as its own leaf, cascoded feed and copy ratios in ring_sweep, supply bench over five supplies at three temperatures, numerics target, PTAT loop sizes for ff 125 C, propagated clocks after CTS, model refit" and the plain ring stage of the commit "One number pattern in measure.tcl for the model and datasheet scripts", which the present ring stage repeats device for device, with the PTAT core's extracted layout (merged units) and the other cells as schematics with estimated wire loads, and with up to two of them running at once on a machine shared with other runs. The loop benches run on bench copies, and ptat_loop's copy of the core carries each net's extracted capacitance as a wire load. The CPU time is ngspice's total analysis time from each run's log.

| corner | bench | temperature | figure | limit | status | CPU |
|---|---|---|---|---|---|---|
| slow_cold_high | fref | -40 C | 1.216 MHz | 0.8 to 2.5 MHz | met | 17 s |
| slow_cold_high | fref | 27 C | 1.145 MHz | 0.8 to 2.5 MHz | met | 20 s |
| slow_cold_high | fref | 125 C | 1.027 MHz | 0.8 to 2.5 MHz | met | 25 s |
| slow_cold_high | loop | -40 C | 84.2 deg | at least 55 deg | met | 9 s |
| slow_cold_high | ptat_loop | -40 C | 69.1 deg | at least 55 deg | met | 11 s |
| slow_cold_high | startup | -40 C | 17.45 us | at most 50 us | met | 49 s |
| slow_cold_high | startup | 125 C | 14.40 us | at most 50 us | met | 60 s |
| fast_hot_low | fref | -40 C | 2.066 MHz | 0.8 to 2.5 MHz | met | 28 s |
| fast_hot_low | fref | 27 C | 1.894 MHz | 0.8 to 2.5 MHz | met | 30 s |
| fast_hot_low | fref | 125 C | 1.658 MHz | 0.8 to 2.5 MHz | met | 38 s |
| fast_hot_low | loop | 125 C | 82.5 deg | at least 55 deg | met | 11 s |
| fast_hot_low | ptat_loop | 125 C | 78.9 deg, DC loop gain 29.9 dB | at least 55 deg | met | 12 s |
| fast_hot_low | startup | -40 C | 14.43 us | at most 50 us | met | 64 s |
| fast_hot_low | startup | 125 C | 9.90 us | at most 50 us | met | 90 s |
| fast_hot_low | trim | -40 to 125 C | 2.45 C | at most 3 C | met | 205 s |
| fast_wcs | fref | -40 C | 0.991 MHz | 0.8 to 2.5 MHz | met | 18 s |
| fast_wcs | fref | 27 C | 0.927 MHz | 0.8 to 2.5 MHz | met | 19 s |
| fast_wcs | fref | 125 C | 0.844 MHz | 0.8 to 2.5 MHz | met | 20 s |
| fast_wcs | loop | 125 C | 84.0 deg | at least 55 deg | met | 10 s |
| fast_wcs | ptat_loop | 125 C | 82.3 deg | at least 55 deg | met | 11 s |
| fast_wcs | startup | -40 C | 16.57 us | at most 50 us | met | 46 s |
| fast_wcs | startup | 125 C | 13.13 us | at most 50 us | met | 52 s |
| slow_bcs | fref | -40 C | 2.384 MHz | 0.8 to 2.5 MHz | met | 31 s |
| slow_bcs | fref | 27 C | 2.368 MHz | 0.8 to 2.5 MHz | met | 37 s |
| slow_bcs | fref | 125 C | 2.145 MHz | 0.8 to 2.5 MHz | met | 37 s |
| slow_bcs | loop | -40 C | 82.6 deg | at least 55 deg | met | 9 s |
| slow_bcs | ptat_loop | -40 C | 69.9 deg | at least 55 deg | met | 11 s |
| slow_bcs | startup | -40 C | 31.78 us | at most 50 us | met | 74 s |
| slow_bcs | startup | 125 C | 15.36 us | at most 50 us | met | 119 s |

The trim figure is the worst error after the two-point trim at 0 and 100 C over the bench's ten temperatures, and its CPU time is the sum over its ten ratio runs. The errors run from +2.45 C at -40 C through -0.81 C at 40 C to -1.45 C at 125 C, close to those of the CI corners (tt 2.24 C and fast_hot 2.33 C on the pending list), so the crossing adds no error of its own.

Both generators started at every crossing, and their settled currents lay within 1.8% of their design values. The reference loop keeps more than 82 deg everywhere. The PTAT loop's inner loop through MU reaches 0.79 at slow_cold_high, under the 1 that design review DR19 asks for. The slowest start-up is at slow_bcs -40 C, where the reference settles in 31.8 us.

## What the first run found

The first run of `make crossings`, on the circuits of the commit "Numerical shift of trim and supply stated with its figures and causes, start-up timestep note says what was not traced, supply test restores the environment" with the schematic core, found three cases. All three are mended.

- The reference ring ran at 2.683 MHz at slow_bcs -40 C and 2.664 MHz at 27 C, above the row (design review DR27). The bcs rppd sheet raises the reference current to 0.461 uA against 0.377 uA with wcs passives, the bcs MIM capacitance is 0.9 times nominal, and at ss and 1.08 V the ring is already faster for the same current than at tt. fast_wcs set the other end at 0.934 MHz, so the span of 2.87 fitted inside the row's 3.125 and only its centre sat high. The stage load went from 35 to 40 fF (doc/ring.md), and both passive crossings are now a row of their own in CI (signoff/passives.toml, row ref_frequency_passives, at -40, 27 and 125 C).
- The start-up run at slow_bcs 125 C stopped with a timestep too small on vdd, with both currents already up. With the drawn core the same stop came at slow_bcs -40 C too. The start-up deck now runs with gear (doc/failures/ring-timestep.md), and every start-up run above finished.
- At fast_hot_low the PTAT loop's DC gain was 8.7 dB with the schematic core and 13.0 dB with the drawn one, against the 20 dB that the ptat_loop bench asks before it prints a margin (design review DR36). The next section has the cause and the change.

## The PTAT loop at fast_hot_low

The figures in this section come from the ptat_loop bench at fast_hot_low, with the devices named in each case changed in the bench copy of the core.

The first change we tried was the one that DR36 names, a higher q, so that n4 would keep 8 UT and MD would leave triode. It cannot work at 1.08 V. bp sits one PTAT unit's Vsg below vdd, 0.58 V there, and below bp the R_P branch already stacks q (0.105 V), R_P (0.10 V) and M5 (0.29 V), which leaves MN5C 81 mV. n4 at 8 UT asks q for another 0.18 V. With three units in R_Q the PTAT current fell from 0.637 to 0.571 uA and the DC loop gain to -35 dB, and with five units to 0.458 uA and -58 dB. n4 did not rise at all.

The gain was lost in the loop amplifier, not in MD alone. At fast_hot NMOS thresholds are so low that MDA, a diode, sits at only 65 mV, about 2 UT, while MD sits at n4, 92 mV. In weak inversion a device with Vds of 2 UT carries about 10% less than one with 3 UT at the same gate, so MDA copied only 296 nA of MD's 336 nA. MA carries MDA's current less MUA's five copies, so it fell from its one copy of 56 nA to 15 nA, its Vsg fell to 0.33 V, and y4 rose to 0.755 V. That left the PTAT mirror unit MP4A and its cascode 0.33 V together, with the cascode in deep triode, and y4's resistance fell tenfold. A higher n4 makes this worse, since MD then needs a lower a for the same current. The same bench at fast_hot, with 1.32 V, gave 32.7 dB, because there the mirror had room.

The change keeps R_Q at two units and lets MDA's diode voltage reach n4:

| device | before | now | effect |
|---|---|---|---|
| MU, MUA | six and five copies of MBP | eight and seven | more current in MD and MDA lifts a, and the one copy of bpc that reaches n4 is an eighth of MD's current |
| MD, MDA | two units of 4/4 um each | two units of 4/6 um each | a lower W/L lifts a further, and the larger gate area keeps the copy error down |
| CC | 10 by 10 um | 12 by 12 um | takes back the margin that the slower pole at a costs at tt |

With it, MA carries 57.6 nA at fast_hot_low, MD and MDA sit at 94 and 95 mV, y4 at 0.599 V, and the DC loop gain is 29.9 dB with a margin of 78.9 deg. n4 is still 94 mV, so MD is still in triode there, which only lowers the amplifier's gain. The PTAT current at that crossing is 0.640 uA against 0.637 uA before, since MP4A and MP5A now see the same Vsd. doc/ptat_core.md has the figures at the CI corners and the costs of the change.

## Still open

- The loop benches ran on bench copies of the cells, and ptat_loop's copy of the core carries the extracted capacitance as wire loads.
- No device of the PTAT core keeps 8 UT on every saturated device at 1.08 V and 125 C, at ff or ss, as doc/ptat_core.md lists under open problems. The benches above hold there, but the headroom budget of the architecture covers ss at 1.08 V and ff at 1.32 V only.
