# Reference generator

ref_gen holds the bench reference vref (0.3 V) across R_R, 21 units of the same rppd resistor that makes R_P in the PTAT core, and hands a cascoded copy of that current (about 0.4 uA) to its ring bias. The netlist is netlist/ref_gen.spice and the amplifier is the leaf cell cells/ota5t.sch.

## How it works

The OTA compares vref with the top of R_R (node vr). Its output g drives MN1, a common-source NMOS, whose drain current flows through MPD, a cascoded PMOS diode. The pass device MP and its output copy MO mirror MPD, and all three share one cascode bias, bcas. MP feeds R_R, MO feeds iout. The loop from g to vr is non-inverting, so vr goes to the OTA's inverting input and vref to its non-inverting one.

This arrangement replaces the plan's direct drive of MP's gate by the OTA. With direct drive the OTA output has to sit one MP Vsg below vdd, which moves with supply, temperature and process, and a five-transistor OTA with a PMOS input pair cannot reach it at every corner (review item DR1). A PMOS follower as level shift does not close the window either (DR16). Here the OTA output sits at one NMOS Vgs above vss plus a degeneration drop, whatever vdd is, and MP's gate follows vdd through the diode.

| device | size | why |
|---|---|---|
| OTA input pair | 4/8 um, n-well on vdd | moderate inversion, long for output resistance, 32 um2 for offset |
| OTA load | 0.5/20 um | the highest NMOS output resistance at 0.1 uA that this kit offers, and a Vgs that keeps the output NMOS saturated when hot |
| OTA tail | one PTAT mirror unit and its cascode | 0.2 uA, biased from the PTAT core's bp and bpc |
| MN1 | 4 x 1/20 um | half the OTA load's current density, so g stays inside the OTA output window |
| R_S | 5 rppd units | degeneration of MN1 and MN2; its drop is vref times a resistor ratio at every corner and lifts g when hot |
| MPD, MP, MO | 1/10 um | strong inversion, long: MP to MO matching sets the reference current |
| cascodes | 4/1 um | weak inversion, so their small Vsg leaves MP its Vsd |
| MB | 1/40 um | weak diode on half the pass current; bcas sits 0.10 to 0.15 V below MP's gate, which with the cascode's Vsg leaves MP 70 to 100 mV above its Vdsat |
| Cc | 58 x 58 um MIM, about 5 pF, g to vss | dominant pole; tied to vss like the gate it drives |
| R_R | 21 rppd units | 0.3 V / 0.41 uA |

The loop's dominant pole is g with Cc. The next poles are vr (R_R with the string's own capacitance and the OTA input) and MP's gate (the diode MPD), both above 1 MHz.

## Precharge

At enable a one-shot of about 8 us, made of 10 rhigh units (2.7 Mohm), a 50 x 50 um MIM and two inverters, closes a transmission gate from g to a replica of MN1 and MN2 with its own degeneration. Three PTAT mirror units feed the replica while the one-shot runs, so g starts near its final value and the OTA does not have to slew Cc from zero. The first inverter has 2 um long devices because its input ramps slowly and would otherwise draw a large crowbar current.

## Enable

With en low, g is pulled to vss and MP's gate and bcas to vdd, so no current flows. The OTA tail is off as well, because the PTAT core pulls bp to vdd.

## Loop bench

The netlist holds two subcircuits. ref_gen_loop is the whole generator with the OTA's inverting input (fb) and the top of R_R (vr) on separate ports, and ref_gen instantiates it with both ports on one node. The product therefore holds nothing but a wire between them (DR22). The loop bench instantiates ref_gen_loop itself and places its own zero-volt probe between fb and vr and a current source at fb. It injects a voltage through the probe and then a current beside it, and combines the two by Middlebrook's method, which gives the loop gain without opening the loop.

The AC runs linearise the circuit at an operating point that we know has settled (DR18). A plain op can fail at slow_cold, and ngspice then falls back on a transient of its own that lasts 10 us, which is shorter than the start-up. That is how an earlier run reported 117.9 deg with 6.4 dB of loop gain. The bench therefore skips Newton, gmin and source stepping and takes every operating point, those of the AC runs included, from ngspice's transient operating point run for 100 us at a 50 ns step with the supply and en up from zero. That is a start-up of the circuit itself. A transient of 20 us is then started from that point, and g, vr and bp must move less than 1 mV in it, and vr must lie within 10 mV of vref. The bench prints phase_margin_deg only when those checks pass and the DC loop gain is at least 30 dB, so a failed or unsettled operating point fails the phase_margin row. With the operating point cut to a 3 us transient at slow_cold, the bench printed a 219 mV error on vr, a DC loop gain of -45 dB and no margin. At a 100 ns step, the transient operating point of the PTAT loop bench stopped on 'timestep too small' at slow_cold, which is why both benches use 50 ns.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin | 83.3 deg | 84.1 deg | 82.5 deg |
| DC loop gain | 43.9 dB | 45.6 dB | 40.0 dB |
| unity gain | 87.8 kHz | 83.2 kHz | 88.8 kHz |
| vr less vref | -0.60 mV | -0.74 mV | -0.91 mV |
| largest drift of g, vr and bp over 20 us | 0.02 uV | 0.75 uV | 0.008 uV |
| CPU time of the run | 28 s | 28 s | 29 s |

All figures are from `signoff sim signoff/fentherm.toml loop --corner CORNER`, schematic. The unity gain lies below the plan's 200 to 400 kHz, which costs start-up time but leaves a wide margin.

The window bench (own row ota_window) takes its operating points the same way. Its worst margins are 1.27, 1.30 and 1.20 times 8 UT at tt, slow_cold and fast_hot (`signoff sim signoff/fentherm.toml window --corner CORNER`, schematic).

## Operating points

The figures below come from the loop bench's operating point at each corner, printed with the kit's PSP device outputs (Vds and vdss), schematic.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| MP's gate less bcas | 0.125 V | 0.104 V | 0.153 V |
| MP, Vsd less vdss | +0.083 V | +0.070 V | +0.102 V |
| OTA tail MT, Vsd less vdss | +0.115 V | +0.027 V | +0.232 V |
| OTA tail cascode MTC, Vsd less vdss | +0.001 V | +0.008 V | -0.050 V |

## Deviations from the plan

- The OTA drives MP through MN1 and the diode MPD, not directly (see above).
- The compensation cap goes to vss, not vdd, because the node it loads is now referred to vss.
- The precharge sets g from a replica of MN1, not MP's gate from a replica of MP, because g is now the slow node.
- The OTA gain is about 40 dB, not 60 dB. The NMOS devices of this kit show an Early voltage of 1 to 4 V at 0.1 uA for every length from 0.5 to 32 um (measured with a DC run of single devices at tt), so a five-transistor OTA cannot reach 60 dB. The loop gain is 40 to 46 dB with MN1, and the supply rejection that the 60 dB was meant to give is met through the loop; the supply row measures it.

## Open problems

The OTA's tail cascode MTC sits at the edge of triode at tt and slow_cold and in triode at fast_hot (table above). Its source is one MTC Vsg above bpc, the core's cascode bias, and its drain is the input pair's common source, vref plus the input Vsg. At slow_cold the stack of vref, the input pair, MTC and the tail unit MT leaves only 34 mV above the two Vdsat of MT and MTC at 1.08 V, so no size of MTC gives both devices margin there. At fast_hot bpc sits low because MBP's Vsg grows when hot, so MT gets 0.23 V to spare and MTC none. We tried sizes on the operating point at the three corners. MTC at 1/4 um gives it +29, +32 and -24 mV at tt, slow_cold and fast_hot, but puts MT 23 mV into triode at slow_cold. A wider input pair (8/4 um) lowers the common source by 40 to 70 mV, and with MTC at 2/3 um both devices are saturated at all three corners, by 14 mV at worst. It also lowers the OTA output window at fast_hot, 125 C and 1.08 V to 0.975 times 8 UT, which fails the ota_window row, so we kept the first sizes. The cure lies in the cascode bias. A bpc that tracks the unit's saturation voltage would help MTC as it would the core's own diode cascodes, which are in triode at ff 125 C for the same reason (see the PTAT core notes, Open problems). Until then MTC in triode lowers only the tail's output resistance, and the supply row measures what that costs. The other way out is to drop MTC. Both OTA inputs sit at 0.3 V and the tail current only sets the OTA's gm, so the cascode buys little here, and MT alone keeps 0.13, 0.24 and 0.35 V above its Vdsat at slow_cold, tt and fast_hot. That is from the loop bench's operating point with MTC taken out of a copy of the netlist, schematic. Its effect on the supply row has not been run.
