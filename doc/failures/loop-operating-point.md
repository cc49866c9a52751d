# Loop bench on a failed operating point

## What we saw

At slow_cold the loop bench reported a phase margin of 117.9 deg with a DC loop gain of 6.4 dB, where tt gave 83 deg and 44 dB (DR18).

## Cause

The plain operating point failed at slow_cold. Newton, gmin stepping and source stepping all gave up, and ngspice then took a transient operating point of its own, 10 us long by default, without saying more than a note in the log. 10 us is shorter than the start-up of the core and the reference generator, so the AC ran on a circuit that was still starting.

## Fix

Both loop benches and the window bench now skip Newton and stepping and take every operating point from ngspice's transient operating point run for 100 us from zero with the supply and en up. The loop benches check it with a 20 us transient from that point, which must not move the watched nodes by 1 mV, and they print no margin if it does, if vr is off vref or if the DC loop gain is too low. At a 100 ns step the transient stopped with 'timestep too small' in the PTAT loop bench at slow_cold, and it went through at 50 ns. At slow_cold the loop bench now gives 84.1 deg and 45.6 dB (schematic).
