v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Five-transistor OTA, PMOS input} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=bp}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=bpc}
T {tail}  100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MT l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 120 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {one PTAT mirror unit, 0.2 uA} 180 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MTC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=bpc}
C {lab_pin.sym} 120 -270 0 1 {name=l7 lab=cs}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=vdd}
T {one PTAT cascode unit, same bias as the core} 180 -320 0 0 0.2 0.2 {}
T {input pair} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=cs}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=out}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=vdd}
T {moderate inversion, long for output resistance, 32 um2 for offset; n-well on vdd} -60 -240 0 0 0.2 0.2 {}
T {load mirror} -100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=M3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=d1}
C {lab_pin.sym} -20 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
T {narrow and long: the highest NMOS output resistance at 0.1 uA, and a Vgs that keeps M4 saturated hot} -60 60 0 0 0.2 0.2 {}
T {wire loads} 500 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 500 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l25 lab=cs}
C {lab_pin.sym} 500 -70 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l27 lab=d1}
C {lab_pin.sym} 600 -70 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l29 lab=out}
C {lab_pin.sym} 700 -70 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 800 -70 0 1 {name=l32 lab=vss}
