# Start-up slowed by the drawn core's wiring

## What we saw

The first start-up runs on the extracted PTAT core settled in 47.8 us at slow_cold -40 C and 24.5 us at fast_hot -40 C, against 15.8 and 10.1 us on the schematic, so the row had almost no margin left. The PTAT current stayed near zero for 27 us after en rose, while st crept up on the weak MSW chain (`signoff sim signoff/fentherm.toml startup --corner tt,slow_cold,fast_hot`, extracted core before the fix).

## Cause

CK lifts st at the rise of en, so that the injectors start the core at once. MS4, which clears st while en is low, was a 0.3/0.13 um switch on enb. In the drawn core enb carries 71 fF of wiring against the 1 fF estimate, so the minimum enable inverter pulls enb down later in the en edge, and MS4 drained most of CK's charge before it turned off. st rose by 0.15 V in place of about half of vdd.

## Fix

MS4 is now 0.15/4 um. It only has to hold st low while en is low, against nothing but leakage, and it can drain about 1 uA, a few fC during the en edge, against CK's 100 fC. With the fix the same runs settled in 16.8 us at slow_cold and 11.4 us at fast_hot. In the CI run of the commit that brought the fix, with the drawn units merged and the deck at gear (doc/failures/ring-timestep.md), the worst settling times were 11.5, 21.9 and 9.5 us at tt, slow_cold and fast_hot.
