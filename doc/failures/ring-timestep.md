# Timestep too small on the ring edges

## What we saw

The first whole-circuit runs stopped with "timestep too small" at node vdd after 2 to 12 us, as soon as both rings ran. A 1 ns step limit, KLU or SPARSE with a higher pivot threshold carried some runs and not others, and the whole conversion never finished. A ring with sharpened switch drive stopped the same way later, at iin in the ring sweep at fast_hot and at vdd in the whole core, with a 5 ns step limit and with a 1 ns one.

## Cause

Two things added up. First, nodes with femtosecond time constants. The first cut's Schmitt trigger had inner nodes with no capacitance, and the sg13g2_buf_1 that stood for the controller's input has an inner node with no wire load, which the kit's netlist cannot carry. Runs of the start-up deck at tt -40 C stopped at 19.5 us with the buffer and went through with an sg13g2_inv_1 in its place, or with no cell at all. Second, sharp edges inside the rings. A sharpener turns each stage's slow ramp into an edge of a few hundred picoseconds, and a step of several nanoseconds that lands on one could not be recovered at any smaller step with the kit's PSP models.

## Fix

- The ring is the plain self-cascoded stage, whose nodes all ramp at the bias current (doc/ring.md). No node inside it has less than 1 fF.
- The controller's input is modelled by sg13g2_inv_1 with 5 fF of wire on its output, in benches/analog_core.inc and the start-up deck.
- Benches that run the rings use a 5 ns step limit. The options are in doc/simulation.md.

A run that still stops fails its row.

## The same symptom on vdd, with the trapezoidal rule

When the project moved from gear to the trapezoidal rule, the start-up deck stopped again with a timestep too small at node vdd, at the enable edge at 125 C with a relative tolerance of 1e-4 and in the middle of the run at other corners with 1e-3. The supply reached vdd through 2 Ohm alone, so vdd had a time constant of a few picoseconds against steps of nanoseconds. The trapezoidal rule does not damp such a node, which we take to be the main cause, though we did not look at the node's trace step by step. Gear damps it, yet gear at 1e-3 and 3e-4 also stopped on vdd at some corners, with the load inverters on vdd, so the stiff node is not the whole story.

The start-up deck now has the board's 10 nF decoupling on vdd behind the 2 Ohm, and its load inverters on a supply of their own, as in benches/analog_core.inc. It then ran at every corner at 1e-3. On a copy with the planted start-up fault, where the core starts late, it still stopped at fast_hot 125 C, and a 1 TOhm shunt on every node (ngspice's rshunt, 1 pA at 1.2 V) carried that run. The shunt is now in the project's options. The other benches kept the bare 2 Ohm, since they start from a settled operating point and ran at every corner without the decoupling.

## Again on vdd, with the drawn core

The first start-up runs on the drawn core's extracted netlist, in which each of the 105 drawn transistors was a device of its own, stopped once more on vdd, at tt -40 C, 6 us after en. The same run went through with the trapezoidal rule at 1e-4 (479 s of CPU) and with gear at 1e-3 (249 s). With the drawn units merged (layout/merge_units.tcl) the six CI runs went through at 1e-3 with the trapezoidal rule, but the crossings run then stopped on vdd at ss 1.08 V -40 C and 125 C with bcs passives, 15 to 22 us after en, with both currents already near their final values.

The start-up deck now uses gear at 1e-3. With it the six CI runs and the two runs at that crossing went through, at 150 to 315 s of CPU each with eight runs sharing the machine (`signoff sim crossings/fentherm_crossings.toml startup --corner slow_bcs,tt,slow_cold,fast_hot`). We have not found which node of the core sets the stop.
