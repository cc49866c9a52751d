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

## Results

Every figure below comes from one run of `make crossings` on the circuits of the commit that brought this note, except the ptat_loop rows, which come from `signoff sim crossings/fentherm_crossings.toml ptat_loop --corner slow_cold_high,fast_hot_low,fast_wcs,slow_bcs` after the bench copy took the drawn core's final wiring, with the PTAT core's extracted layout (merged units) and the other cells as schematics with estimated wire loads. The CPU time is ngspice's total analysis time from each run's log, with up to eight runs sharing the machine.

| corner | bench | temperature | figure | limit | status | CPU |
|---|---|---|---|---|---|---|
| slow_cold_high | fref | -40 C | 1.216 MHz | 0.8 to 2.5 MHz | met | 47 s |
| slow_cold_high | fref | 27 C | 1.145 MHz | 0.8 to 2.5 MHz | met | 55 s |
| slow_cold_high | fref | 125 C | 1.027 MHz | 0.8 to 2.5 MHz | met | 60 s |
| slow_cold_high | loop | -40 C | 84.2 deg | at least 55 deg | met | 23 s |
| slow_cold_high | ptat_loop | -40 C | 63.2 deg | at least 55 deg | met | 24 s |
| slow_cold_high | startup | -40 C | 17.22 us | at most 50 us | met | 144 s |
| slow_cold_high | startup | 125 C | 14.50 us | at most 50 us | met | 168 s |
| fast_hot_low | fref | -40 C | 2.066 MHz | 0.8 to 2.5 MHz | met | 80 s |
| fast_hot_low | fref | 27 C | 1.894 MHz | 0.8 to 2.5 MHz | met | 88 s |
| fast_hot_low | fref | 125 C | 1.658 MHz | 0.8 to 2.5 MHz | met | 111 s |
| fast_hot_low | loop | 125 C | 82.5 deg | at least 55 deg | met | 28 s |
| fast_hot_low | ptat_loop | 125 C | none, DC loop gain 13.0 dB | at least 55 deg | not measured | 28 s |
| fast_hot_low | startup | -40 C | 12.89 us | at most 50 us | met | 182 s |
| fast_hot_low | startup | 125 C | 9.52 us | at most 50 us | met | 254 s |
| fast_wcs | fref | -40 C | 0.991 MHz | 0.8 to 2.5 MHz | met | 48 s |
| fast_wcs | fref | 27 C | 0.927 MHz | 0.8 to 2.5 MHz | met | 51 s |
| fast_wcs | fref | 125 C | 0.844 MHz | 0.8 to 2.5 MHz | met | 54 s |
| fast_wcs | loop | 125 C | 84.0 deg | at least 55 deg | met | 19 s |
| fast_wcs | ptat_loop | 125 C | 78.0 deg | at least 55 deg | met | 27 s |
| fast_wcs | startup | -40 C | 16.09 us | at most 50 us | met | 133 s |
| fast_wcs | startup | 125 C | 12.98 us | at most 50 us | met | 138 s |
| slow_bcs | fref | -40 C | 2.384 MHz | 0.8 to 2.5 MHz | met | 74 s |
| slow_bcs | fref | 27 C | 2.368 MHz | 0.8 to 2.5 MHz | met | 91 s |
| slow_bcs | fref | 125 C | 2.145 MHz | 0.8 to 2.5 MHz | met | 122 s |
| slow_bcs | loop | -40 C | 82.6 deg | at least 55 deg | met | 23 s |
| slow_bcs | ptat_loop | -40 C | 63.8 deg | at least 55 deg | met | 23 s |
| slow_bcs | startup | -40 C | 29.10 us | at most 50 us | met | 190 s |
| slow_bcs | startup | 125 C | 14.88 us | at most 50 us | met | 279 s |

Both generators started at every crossing, and their settled currents lay within 1.6% of their design values. The reference loop keeps more than 82 deg everywhere. The PTAT loop's inner loop through MU reaches 0.86 at slow_cold_high, under the 1 that design review DR19 asks for. The slowest start-up is at slow_bcs -40 C, where the reference settles in 29.1 us.

## What the first run found

The first run of `make crossings`, on the circuits of the commit "Numerical shift of trim and supply stated with its figures and causes, start-up timestep note says what was not traced, supply test restores the environment" with the schematic core, found three cases. Two are mended and one is listed as open.

- The reference ring ran at 2.683 MHz at slow_bcs -40 C and 2.664 MHz at 27 C, above the row (design review DR27). The bcs rppd sheet raises the reference current to 0.461 uA against 0.377 uA with wcs passives, the bcs MIM capacitance is 0.9 times nominal, and at ss and 1.08 V the ring is already faster for the same current than at tt. fast_wcs set the other end at 0.934 MHz, so the span of 2.87 fitted inside the row's 3.125 and only its centre sat high. The stage load went from 35 to 40 fF (doc/ring.md), and both passive crossings are now a row of their own in CI (signoff/passives.toml, row ref_frequency_passives, at -40, 27 and 125 C).
- The start-up run at slow_bcs 125 C stopped with a timestep too small on vdd, with both currents already up. With the drawn core the same stop came at slow_bcs -40 C too. The start-up deck now runs with gear (doc/failures/ring-timestep.md), and every start-up run above finished.
- At fast_hot_low the PTAT loop's DC gain was 8.7 dB, and it is 13.0 dB now, against the 20 dB that the ptat_loop bench asks before it prints a margin. The loop itself looks stable, with its unity gain at 108 kHz and a phase of -90 deg there, and the core holds its current (1.274 uA from iout in the start-up run at 125 C, against 1.265 uA by design). n4 sits at 92 mV, so MD is deep in triode, as the bench expects at fast_hot. At fast_wcs n4 sits as low and the gain is 32 dB, so the lower supply costs the rest. The PMOS mirror's cascodes near triode when hot (doc/ptat_core.md, open problems) are the likely cause, and we have not traced it further. This case is on the pending list.

## Still open

- ptat_margin has no figure at fast_hot_low, because the loop gain falls to 13.0 dB.
- The loop benches ran on bench copies of the cells, and ptat_loop's copy of the core carries the extracted capacitance as wire loads.
