# OTA gain short of 60 dB

## What we saw

The plan asks for 60 dB of OTA gain so that the reference current moves by less than 0.1% while MP's gate moves 240 mV with the supply. The first ota5t reached about 40 dB at tt 27 C. Longer load devices did not help.

## Cause

A DC run of single sg13_lv_nmos devices at 0.1 uA and tt gave an output conductance of 23 to 120 nS for every length from 0.5 to 32 um, which is an Early voltage of only 1 to 4 V. The gain of a five-transistor OTA is gm over the sum of the output conductances, and gm at 0.2 uA tail is about 3 uS, so 40 dB is what this kit allows.

## Fix

We did not make the gain the thing that holds the reference current against the supply. MP, its diode and its copy share one cascode bias, so their Vsd no longer follow vdd, and the OTA drives MP through the NMOS common-source stage MN1, so its output sits at one NMOS Vgs above vss whatever vdd does. The loop gain with MN1 is 40 to 46 dB. The supply_shift row measures what is left at every corner.
