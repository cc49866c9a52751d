# Start-up design value off by more than 3%

## What we saw

Once the start-up rule required each settled current within 3% of its design value, the PTAT current at fast_hot -40 C, 0.7979 uA, read as not started against a design value of 0.7723 uA (rings held off, schematic).

## Cause

The design value took V(R_P) as a constant 3.0 UT. The bare pair in the kit's models gives 3.063 UT at -40 C, 3.006 at 27 C and 2.963 at 125 C, so the constant was 2% low cold and 1% high hot, on top of the resistor model's own spread.

## Fix

V(R_P)/UT is now a quadratic in temperature through those points. Every settled current of the six start-up runs then lies within 1.5% of its design value, the reference currents within 1%.
