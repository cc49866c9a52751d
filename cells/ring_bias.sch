v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Ring bias: NMOS diode for iin and a PMOS copy} 0 -760 0 0 0.4 0.4 {}
T {Written by ring_bias.tcl, do not edit} 0 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=iin}
C {opin.sym} -400 -560 0 0 {name=p5 lab=bp}
C {opin.sym} -400 -530 0 0 {name=p6 lab=bn}
T {diode and copy} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNDK l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=bn}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=md}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {self cascode, W/L 16 times MND, so MND and every copy sit at one Vds} 80 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=md}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=bn}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=rd}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vss}
T {as the ring's NMOS sources, short for a small channel charge, iin under 0.45 V at ss cold} 80 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MNDW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=rd}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=vss}
T {replica of the ring's NMOS switch, also the enable} 80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNCK l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=bp}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=mc}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vss}
T {self cascode of the copy} 80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=mc}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=rc}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vss}
T {cascoded copy of MND for the PMOS diode} 80 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=rc}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {replica switch} 80 -20 0 0 0.2 0.2 {}
T {PMOS diode} 700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MPDW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -600 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 720 -570 0 1 {name=l27 lab=qd}
C {lab_pin.sym} 720 -600 0 1 {name=l28 lab=vdd}
T {replica of the ring's PMOS switch, also the enable} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l29 lab=qd}
C {lab_pin.sym} 680 -480 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 720 -450 0 1 {name=l31 lab=bp}
C {lab_pin.sym} 720 -480 0 1 {name=l32 lab=vdd}
T {as the ring's PMOS sources, short for a small channel charge} 780 -500 0 0 0.2 0.2 {}
T {enable} 1400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MTIE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l33 lab=iin}
C {lab_pin.sym} 1380 -600 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1420 -570 0 1 {name=l35 lab=bn}
C {lab_pin.sym} 1420 -600 0 1 {name=l36 lab=vss}
T {diode tie, carries only gate current} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MOFFI l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l37 lab=iin}
C {lab_pin.sym} 1380 -480 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1420 -450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -480 0 1 {name=l40 lab=vss}
T {holds iin low when off} 1480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -360 0 0 {name=MOFFN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 1380 -360 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1420 -330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 -360 0 1 {name=l44 lab=vss}
T {bn to vss when off} 1480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MOFFP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 -240 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1420 -210 0 1 {name=l47 lab=bp}
C {lab_pin.sym} 1420 -240 0 1 {name=l48 lab=vdd}
T {bp to vdd when off} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 -120 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1420 -90 0 1 {name=l51 lab=enb}
C {lab_pin.sym} 1420 -120 0 1 {name=l52 lab=vdd}
T {minimum inverter} 1480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1420 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=vss}
T {minimum inverter} 1480 -20 0 0 0.2 0.2 {}
T {decoupling} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CBN model=cap_cmim w=24e-6 l=24e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 1 {name=l57 lab=bn}
C {lab_pin.sym} 0 630 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 600 0 0 {name=CBP model=cap_cmim w=24e-6 l=24e-6 spiceprefix=X m=1}
C {lab_pin.sym} 120 570 0 1 {name=l59 lab=bp}
C {lab_pin.sym} 120 630 0 1 {name=l60 lab=vdd}
T {0.86 pF each. bn holds against the stages' switching kicks, bp goes to vdd so it follows the supply.} 0 660 0 0 0.2 0.2 {}
T {wire loads} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l61 lab=iin}
C {lab_pin.sym} 0 930 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l63 lab=bn}
C {lab_pin.sym} 120 930 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 870 0 1 {name=l65 lab=bp}
C {lab_pin.sym} 240 930 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 900 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 870 0 1 {name=l67 lab=enb}
C {lab_pin.sym} 360 930 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 900 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l69 lab=md}
C {lab_pin.sym} 480 930 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l71 lab=mc}
C {lab_pin.sym} 600 930 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 900 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l73 lab=qd}
C {lab_pin.sym} 720 930 0 1 {name=l74 lab=vss}
