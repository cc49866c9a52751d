# Fixed stage delay in the first-cut ring

## What we saw

The ring current sweep (benches/ring_sweep.sp) fits 1/f = a/I + d with d of 41 to 47 ns at tt, so delta = d I_ref / a is 6 to 7%, 7% at slow_cold and 4.2% at fast_hot. Fed with ideal currents in the design ratio, the two rings alone leave -2.1 C at -40 C and -1.6 C at 125 C after the two-point trim, against a budget of 0.4 C. The frequency ratio also moves 0.86% from 1.08 to 1.32 V.

## Cause

The sharpener is not the delay: its lag is under 1 ns. Dev runs point to the charge of the source devices' channels and of the internal nodes between the rail switches and the source devices. That node floats while its switch is off and is recharged from the stage node's side at every edge, and the charge grows with the inversion level, so it acts as a fixed delay. Shorter source devices shrink it but bring back the Early-voltage error of the copies.

## Attempts

| attempt | what changed | delta (tt, slow_cold, fast_hot) | rings alone after trim | run |
|---|---|---|---|---|
| 1 | first cut, switches at the rails, two-inverter sharpener | 6.1 to 6.9%, 7.0%, 4.2% | -2.13 C at -40 C | ring sweep at tt, schematic, ideal current into iin |
| 2 | switches next to the stage node, sources at the rails, first sharpener inverter an NMOS against a copy of the PMOS source so its lag scales with 1/I | 1.74%, 2.88%, -0.32% | +0.20 C tt, -0.40 C slow_cold, +3.90 C at 125 C fast_hot | dev sweep of the second-cut tables at three corners, schematic, ideal current into iin |

The second cut is not in the project yet. It halves the supply shift of the ratio (0.55% against 0.86%) but leaves fast_hot worse, where the reference ring's frequency falls 11% from -40 to 125 C, probably from leakage in the hold devices and off switches. Steering the always-on source currents into the opposite rail gave 3 to 5.5% in the same dev runs, and long self-cascoded sources made it worse, because their channel charge is dumped into the node.

## Fix

Not fixed yet. The own row ring_curvature holds the figure and stays on the pending list until a cut meets it at every corner.
