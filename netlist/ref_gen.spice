* Fentherm reference current generator

* ref_gen joins the feedback input fb to the top of R_R. The loop bench keeps them
* apart and places its probe between them.
.subckt ref_gen vdd vss en vref bp bpc iout
xcore vdd vss en vref bp bpc iout vr vr ref_gen_loop
.ends ref_gen

.subckt ref_gen_loop vdd vss en vref bp bpc iout fb vr

* error amplifier, inputs swapped for the non-inverting gate drive
xamp vdd vss vref fb g bp bpc ota5t

* dominant pole on the amplifier output, to vss like the gate it drives
xcc g vss cap_cmim w=58u l=58u m=1

* gate drive: common source into a cascoded PMOS diode
* MN1 is four units at half the OTA load density. With the degeneration drop, which is a
* resistor ratio times vref at every corner, g sits inside the OTA output window when hot.
xmn1a pg g sn vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmn1b pg g sn vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmn1c pg g sn vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmn1d pg g sn vss sg13_lv_nmos w=1u l=20u ng=1 m=1
* degeneration, five resistor units shared with MN2: loop gain from g to vr near 2
xrs1 sn rs1 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrs2 rs1 rs2 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrs3 rs2 rs3 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrs4 rs3 rs4 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrs5 rs4 vss vss rppd w=0.5e-6 l=68e-6 b=0 m=1
* diode, same size as MP so that its Vsg tracks
xmpd pd pg vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
xmpdc pg bcas pd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* pass device MP and its cascode
* strong inversion, long channel: matching of MP to its copy sets the reference current
xmp pm pg vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
* weak inversion, wide: small Vsg leaves MP its Vsd
xmpc vr bcas pm vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* output copy on the same cascode bias
xmo po pg vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
xmoc iout bcas po vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* cascode bias, a weak PMOS diode fed at half the pass current
* W/L of 1/40 puts bcas 0.10 to 0.15 V below MP's gate (0.125 V at tt). With the
* cascode's own Vsg that leaves MP 70 to 100 mV above its Vdsat at every corner.
xmb bcas bcas vdd vdd sg13_lv_pmos w=1u l=40u ng=1 m=1
xmn2a bcas g sn vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmn2b bcas g sn vss sg13_lv_nmos w=1u l=20u ng=1 m=1

* R_R, 21 resistor units of the PTAT core's type
xrr1 vr r1 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr2 r1 r2 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr3 r2 r3 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr4 r3 r4 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr5 r4 r5 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr6 r5 r6 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr7 r6 r7 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr8 r7 r8 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr9 r8 r9 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr10 r9 r10 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr11 r10 r11 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr12 r11 r12 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr13 r12 r13 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr14 r13 r14 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr15 r14 r15 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr16 r15 r16 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr17 r16 r17 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr18 r17 r18 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr19 r18 r19 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr20 r19 r20 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrr21 r20 vss vss rppd w=0.5e-6 l=68e-6 b=0 m=1

* enable
xien_p enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xien_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* off state: amplifier output low, PMOS gates high
xoff_g g enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xoff_pg pg en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xoff_bc bcas en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* one-shot precharge of g, about 8 us from en
* rhigh and a MIM set the time; the first inverter is long so that rc's slow ramp draws little crowbar current.
xros1 en ro1 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros2 ro1 ro2 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros3 ro2 ro3 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros4 ro3 ro4 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros5 ro4 ro5 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros6 ro5 ro6 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros7 ro6 ro7 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros8 ro7 ro8 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros9 ro8 ro9 vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xros10 ro9 rc vss rhigh w=0.5e-6 l=100e-6 b=0 m=1
xcos rc vss cap_cmim w=50u l=50u m=1
xi1p rcb rc vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
xi1n rcb rc vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
xi2p pre_n rcb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xi2n pre_n rcb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* transmission gate from g to the replica
xtgn g rcb pre vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtgp g pre_n pre vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* replica of MN1 and MN2 with their degeneration, fed by three PTAT units while the one-shot runs
xmra pre pre srp vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmrb pre pre srp vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmrc pre pre srp vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmrd pre pre srp vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmre pre pre srp vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xmrf pre pre srp vss sg13_lv_nmos w=1u l=20u ng=1 m=1
xrp1 srp rp1 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrp2 rp1 rp2 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrp3 rp2 rp3 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrp4 rp3 rp4 vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xrp5 rp4 vss vss rppd w=0.5e-6 l=68e-6 b=0 m=1
xpu1 pu1 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xpu1c pus bpc pu1 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xpu2 pu2 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xpu2c pus bpc pu2 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xpu3 pu3 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xpu3c pus bpc pu3 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xpsw pre pre_n pus vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* estimated wire loads
xw1 g vss cparasitic C=5f
xw2 pg vss cparasitic C=3f
xw3 vr vss cparasitic C=3f
xw4 bcas vss cparasitic C=3f
xw5 iout vss cparasitic C=5f

.ends ref_gen_loop
