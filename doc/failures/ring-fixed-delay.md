# Fixed stage delay in the first-cut ring

## What we saw

The ring current sweep (benches/ring_sweep.sp) fits 1/f = a/I + d with d of 41 to 47 ns at tt, so delta = d I_ref / a is 6 to 7%, 7% at slow_cold and 4.2% at fast_hot. Fed with ideal currents in the design ratio, the two rings alone leave -2.1 C at -40 C and -1.6 C at 125 C after the two-point trim, against a budget of 0.4 C. The frequency ratio also moves 0.86% from 1.08 to 1.32 V.

## Cause

The sharpener is not the delay: its lag is under 1 ns. Dev runs point to the charge of the source devices' channels and of the internal nodes between the rail switches and the source devices. That node floats while its switch is off and is recharged from the stage node's side at every edge, and the charge grows with the inversion level, so it acts as a fixed delay. Shorter source devices shrink it but bring back the Early-voltage error of the copies.

## Fix

Not fixed yet. The next cut keeps the source devices conducting, or holds the internal node at a fixed voltage while the switch is off. The own row ring_curvature holds the figure and stays on the pending list until then.
