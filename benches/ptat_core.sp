* Fentherm PTAT core alone: V(R_P) in units of UT and the output current

vsupply supply 0 {vdd}
rsupply supply vdd 2
ven en_drive 0 {vdd}
ren en_drive en 2k

* UT at the run's temperature
but ut 0 v = 8.617333e-5 * (temper + 273.15)

xdut vdd 0 en bp bpc iout ptat_core

* iout into a replica of ring_bias's input: switch, self cascode and MND
viout iout iin 0
xmndw iin vdd nd 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmndk nd nd md 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1
xmnd md nd 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* bp and bpc into the OTA tail and the four precharge units of ref_gen
vtail tail 0 0.6
xtail1 t1 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xtail1c tail bpc t1 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xtail2 t2 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xtail2c tail bpc t2 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xtail3 t3 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xtail3c tail bpc t3 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
xtail4 t4 bp vdd vdd sg13_lv_pmos w=2u l=16u ng=1 m=1
xtail4c tail bpc t4 vdd sg13_lv_pmos w=2u l=2u ng=1 m=1

.control
* Settled state
* As in the loop benches, the operating point is the end of a 100 us transient
* from zero with the supply and en up, never Newton or stepping.
optran 0 0 0 50n 100u 0
op
let vrp_ut = (v(xdut.s5) - v(xdut.q)) / v(ut)
let iout_ua = i(viout) * 1e6
echo vrp_ut = $&vrp_ut
echo iout_ua = $&iout_ua
.endc

.end
