# Positive loop through MU inside the PTAT core's loop

## What we saw

The ptat_loop bench gave the loop around M4 a phase margin of 68.5 deg at tt and 64.3 deg at fast_hot, but the loop through MU, measured with MA's gate held, had a DC gain of 2.16 at tt and 3.30 at slow_cold. With that inner loop above 1, the outer loop's own transfer has a pole in the right half plane, so its margin describes a loop that is stable only conditionally (DR19).

## Cause

n4 is driven by two current sources, MD from below and MU from above, so with MA's gate held its only conductance is MD's output conductance, about 58 nS at tt. MU's gate is bpc, and bpc follows n4 through M5, bp, MBU, bnc and MBS, with the sign that pulls n4 further the way it moved. MU's transconductance through that path, about 0.13 uS at tt, against 58 nS gives the gain of about 2. Scaling MU alone does not help, because MD always carries MU's current and its conductance scales with it.

## Fix

MU is now six copies of MBP and MUA, five more copies, feeds MDA beside MA. A change of bpc then reaches n4 through one copy only, while MD's conductance is that of all six. MD and MDA went from 1/1 to 4/1 um so that a sits close to n4, since with a 50 mV difference between their drains MD carried 5% less than MDA and MA took the rest. The inner loop gain is now 0.38, 0.56 and -0.03 at tt, slow_cold and fast_hot, and the margins are 71.7, 74.9 and 78.1 deg (ptat_loop bench, schematic).
