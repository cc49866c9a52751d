# Model fit that followed too much, or too little

## What we saw

The first cut of the model bench swept the ring at -40 and 125 °C only, as the plan had it, and interpolated the ring's coefficients a, b and d linearly in temperature. In exploratory ring sweeps at tt, which are not kept in the project, the period at 27 °C interpolated that way was 0.4 to 1.2% off the simulated one over the currents that the rings use. That alone would have used most of the 1% that model_agreement allows. A quadratic through -40, 40 and 125 °C stayed within 0.23% at 0 and 80 °C in the same sweeps.

The same first cut fitted each generator's copy gain as the mean ratio of its current to its equation. A gain fitted that way takes in any error of a unit count or a copy ratio, so the model would follow a netlist whose R_R string is one unit short, and the agreement with the transistors would not move.

## Cause

At a fixed current the ring's period bends with temperature, since the stage's trip point and the sources' copy both move with it, so a straight line between the ends misses the middle. We first took the copy gains for design values of the circuit, and feared that fitting them would hide the designer's slips that the model is there to find. A model fitted from block runs cannot see a slip inside a block in any case, since the block runs carry it too.

## Fix

The ring is swept at a third temperature, 40 °C, and the model takes the quadratic through -40, 40 and 125 °C. The comparison at 27 °C, which is none of the ring's temperatures, checks the interpolation.

The second half of the first fix went the other way. It held the unit counts and copy gains at their design values, so the model ignored what its own block runs measured, and the planted fault with R_R one unit short was caught only because of that (design review DR39). Now every parameter comes from the block runs at the corner, the copy gains included, and the bench prints how far each generator's current lies from its fitted equation. A slip inside one block then moves the fit with it, and the planted model fault is a wrong connection between blocks, which only the whole core's runs see (doc/model.md, Planted fault).
