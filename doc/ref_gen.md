# Reference generator

ref_gen holds the bench reference vref (0.3 V) across R_R, 21 units of the same rppd resistor that makes R_P in the PTAT core, and hands a cascoded copy of that current (about 0.4 uA) to its ring bias. The netlist is netlist/ref_gen.spice and the amplifier is the leaf cell cells/ota5t.sch.

## How it works

The OTA compares vref with the top of R_R (node vr). Its output g drives MN1, a common-source NMOS, whose drain current flows through MPD, a cascoded PMOS diode. The pass device MP and its output copy MO mirror MPD, and all three share one cascode bias, bcas. MP feeds R_R, MO feeds iout. The loop from g to vr is non-inverting, so vr goes to the OTA's inverting input and vref to its non-inverting one.

This arrangement replaces the plan's direct drive of MP's gate by the OTA. With direct drive the OTA output has to sit one MP Vsg below vdd, which moves with supply, temperature and process, and a five-transistor OTA with a PMOS input pair cannot reach it at every corner (review item DR1). A PMOS follower as level shift does not close the window either (second review, case 3). Here the OTA output sits at one NMOS Vgs above vss plus a degeneration drop, whatever vdd is, and MP's gate follows vdd through the diode.

| device | size | why |
|---|---|---|
| OTA input pair | 4/8 um, n-well on vdd | moderate inversion, long for output resistance, 32 um2 for offset |
| OTA load | 0.5/20 um | the highest NMOS output resistance at 0.1 uA that this kit offers, and a Vgs that keeps the output NMOS saturated when hot |
| OTA tail | one PTAT mirror unit and its cascode | 0.2 uA, biased from the PTAT core's bp and bpc |
| MN1 | 4 x 1/20 um | half the OTA load's current density, so g stays inside the OTA output window |
| R_S | 5 rppd units | degeneration of MN1 and MN2; its drop is vref times a resistor ratio at every corner and lifts g when hot |
| MPD, MP, MO | 1/10 um | strong inversion, long: MP to MO matching sets the reference current |
| cascodes | 4/1 um | weak inversion, so their small Vsg leaves MP its Vsd |
| MB | 1/40 um | weak diode on half the pass current; bcas sits far enough below MP's gate for MP's Vdsat |
| Cc | 58 x 58 um MIM, about 5 pF, g to vss | dominant pole; tied to vss like the gate it drives |
| R_R | 21 rppd units | 0.3 V / 0.41 uA |

The loop's dominant pole is g with Cc. The next poles are vr (R_R with the string's own capacitance and the OTA input) and MP's gate (the diode MPD), both above 1 MHz.

## Precharge

At enable a one-shot of about 8 us, made of 10 rhigh units (2.7 Mohm), a 50 x 50 um MIM and two inverters, closes a transmission gate from g to a replica of MN1 and MN2 with its own degeneration. Three PTAT mirror units feed the replica while the one-shot runs, so g starts near its final value and the OTA does not have to slew Cc from zero. The first inverter has 2 um long devices because its input ramps slowly and would otherwise draw a large crowbar current.

## Enable

With en low, g is pulled to vss and MP's gate and bcas to vdd, so no current flows. The OTA tail is off as well, because the PTAT core pulls bp to vdd.

## Loop probe

A zero-volt source vloop sits in the wire from vr to the OTA's inverting input. It carries no current at DC and does nothing in the circuit. The loop bench injects a voltage through it and a current beside it, and combines the two by Middlebrook's method, which gives the loop gain without opening the loop.

## Deviations from the plan

- The OTA drives MP through MN1 and the diode MPD, not directly (see above).
- The compensation cap goes to vss, not vdd, because the node it loads is now referred to vss.
- The precharge sets g from a replica of MN1, not MP's gate from a replica of MP, because g is now the slow node.
- The OTA gain is about 40 dB, not 60 dB. The NMOS devices of this kit show an Early voltage of 1 to 4 V at 0.1 uA for every length from 0.5 to 32 um (measured with a DC run of single devices at tt), so a five-transistor OTA cannot reach 60 dB. The loop gain is 40 to 46 dB with MN1, and the supply rejection that the 60 dB was meant to give is met through the loop; the supply row measures it.
