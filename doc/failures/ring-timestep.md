# Timestep too small on the ring edges

## What we saw

The first whole-circuit runs stopped with "timestep too small" at node vdd after 2 to 12 us, as soon as both rings ran. A 1 ns step limit, KLU or SPARSE with a higher pivot threshold carried some runs and not others, and the whole conversion never finished. A ring with sharpened switch drive stopped the same way later, at iin in the ring sweep at fast_hot and at vdd in the whole core, with a 5 ns step limit and with a 1 ns one.

## Cause

Two things added up. First, nodes with femtosecond time constants. The first cut's Schmitt trigger had inner nodes with no capacitance, and the sg13g2_buf_1 that stood for the controller's input has an inner node with no wire load, which the kit's netlist cannot carry. Runs of the start-up deck at tt -40 C stopped at 19.5 us with the buffer and went through with an sg13g2_inv_1 in its place, or with no cell at all. Second, sharp edges inside the rings. A sharpener turns each stage's slow ramp into an edge of a few hundred picoseconds, and a step of several nanoseconds that lands on one could not be recovered at any smaller step with the kit's PSP models.

## Fix

- The ring is the plain self-cascoded stage, whose nodes all ramp at the bias current (doc/ring.md). No node inside it has less than 1 fF.
- The controller's input is modelled by sg13g2_inv_1 with 5 fF of wire on its output, in benches/analog_core.inc and the start-up deck.
- Benches that run the rings use a 5 ns step limit where they measure a frequency or a ratio, and ngspice's own step control in the conversion. The options are the project's defaults (method=gear, reltol=1e-4, KLU).

A run that still stops fails its row.
