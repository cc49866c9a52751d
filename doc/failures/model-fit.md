# Model fit that followed too much, or too little

## What we saw

The first cut of the model bench swept the ring at -40 and 125 °C only, as the plan had it, and interpolated the ring's coefficients a, b and d linearly in temperature. In exploratory ring sweeps at tt, which are not kept in the project, the period at 27 °C interpolated that way was 0.4 to 1.2% off the simulated one over the currents that the rings use. That alone would have used most of the 1% that model_agreement allows. A quadratic through -40, 40 and 125 °C stayed within 0.23% at 0 and 80 °C in the same sweeps.

The same first cut fitted each generator's copy gain as the mean ratio of its current to its equation. A gain fitted that way takes in any error of a unit count or a copy ratio, so the model would follow a netlist whose R_R string is one unit short, and the agreement with the transistors would not move.

## Cause

At a fixed current the ring's period bends with temperature, since the stage's trip point and the sources' copy both move with it, so a straight line between the ends misses the middle. The copy gains are design values of the circuit, not free parameters of its physics, and fitting them hid the designer's slips that the model is there to find.

## Fix

The ring is swept at a third temperature, 40 °C, and the model takes the quadratic through -40, 40 and 125 °C. The comparison at 27 °C, which is none of the ring's temperatures, checks the interpolation. The unit counts and copy gains are held at their design values (scripts/design.tcl), and the bench prints how far each generator's current lies from its equation. In the CI run that brought the fix the model agreed with the transistors within 0.29%, and the planted fault with R_R one unit short moved the agreement to 5.27% (doc/model.md).
