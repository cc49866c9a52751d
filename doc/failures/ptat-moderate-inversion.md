# PTAT core curvature from a pair in moderate inversion

## What we saw

The first ptat_core had M4 at 4/4 um and M5 as one 64/4 um device with 16 fingers, each branch at about 0.5 uA. V(R_P) came out at 3.17 UT at -40 C, 3.31 UT at 27 C and 3.57 UT at 125 C, against ln 16 = 2.77. The PTAT current alone, trimmed at 0 and 100 C against a resistor of the same type, left +4.7 C at -40 C and +2.7 C at 125 C, more than the whole error limit.

## Cause

At W/L of 1 and 0.5 uA the pair sits in moderate inversion, since the kit's NMOS specific current is of the order of 0.5 to 1 uA a square, and its drain current no longer follows the weak-inversion exponential. M4 and M5 also saw different drain voltages (0.51 V against 0.23 V at tt), which this kit's poor NMOS output resistance turns into a current ratio.

## Fix

M4 and the sixteen M5 units are 20/1 um each, an inversion coefficient under 0.1 at every corner. Both have cascodes from the same bias, one unit over M4 and sixteen over M5, so their sources differ by UT ln 16 like the pair's and M4 and M5 see the same Vds. V(R_P) is now 3.06, 3.01 and 2.96 UT at -40, 27 and 125 C, and the trimmed residual of the PTAT current alone is under 0.3 C (doc/ptat_core.md). The pair alone in the kit's PSP model, at equal Vds and deep weak inversion, gives the same 3.0 UT rather than ln 16, so the design current is 8% above the plan's. We kept K = 16 and whole resistor units and took the higher current.
