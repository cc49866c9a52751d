v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bench copy of ptat_core, gates of MA, MU and MUA on ports, not a product cell} 0 -760 0 0 0.4 0.4 {}
T {Written by ptat_core.tcl, do not edit} 0 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {opin.sym} -400 -590 0 0 {name=p4 lab=bp}
C {opin.sym} -400 -560 0 0 {name=p5 lab=bpc}
C {opin.sym} -400 -530 0 0 {name=p6 lab=iout}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=y4}
C {ipin.sym} -400 -470 0 0 {name=p8 lab=ma}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=mu}
T {R_P branch mirror} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP5A l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=p5a}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {PTAT mirror unit} 80 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MP5AC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=p5a}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=bpc}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=bp}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdd}
T {unit cascode, bp on its drain} 80 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MP5B l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=p5b}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=vdd}
T {PTAT mirror unit} 80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MP5BC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=p5b}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=bpc}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=bp}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vdd}
T {unit cascode, bp on its drain} 80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP4A l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=p4a}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vdd}
T {PTAT mirror unit} 80 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP4AC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=p4a}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=bpc}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=y4}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vdd}
T {unit cascode} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP4B l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 20 150 0 1 {name=l27 lab=p4b}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=vdd}
T {PTAT mirror unit} 80 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP4BC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=p4b}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=bpc}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=y4}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
T {unit cascode} 80 220 0 0 0.2 0.2 {}
T {M5 and its cascode, sixteen units each} 700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=M5 l=1u w=20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l33 lab=d5}
C {lab_pin.sym} 680 -600 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 720 -570 0 1 {name=l35 lab=s5}
C {lab_pin.sym} 720 -600 0 1 {name=l36 lab=vss}
T {K = 16 units, each identical to M4} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=MN5C l=1u w=20u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l37 lab=bp}
C {lab_pin.sym} 680 -480 0 0 {name=l38 lab=bnc}
C {lab_pin.sym} 720 -450 0 1 {name=l39 lab=d5}
C {lab_pin.sym} 720 -480 0 1 {name=l40 lab=vss}
T {16 units, each identical to MN4C} 780 -500 0 0 0.2 0.2 {}
T {M4 branch} 1400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l41 lab=x4}
C {lab_pin.sym} 1380 -600 0 0 {name=l42 lab=n4}
C {lab_pin.sym} 1420 -570 0 1 {name=l43 lab=q}
C {lab_pin.sym} 1420 -600 0 1 {name=l44 lab=vss}
T {W/L 20 at 0.45 uA, inversion coefficient under 0.1} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MN4C l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l45 lab=y4}
C {lab_pin.sym} 1380 -480 0 0 {name=l46 lab=bnc}
C {lab_pin.sym} 1420 -450 0 1 {name=l47 lab=x4}
C {lab_pin.sym} 1420 -480 0 1 {name=l48 lab=vss}
T {one unit, its source sits UT ln 16 below d5} 1480 -500 0 0 0.2 0.2 {}
T {M4 loop amplifier} 2100 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MA l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l50 lab=ma}
C {lab_pin.sym} 2120 -570 0 1 {name=l51 lab=a}
C {lab_pin.sym} 2120 -600 0 1 {name=l52 lab=vdd}
T {strong inversion, holds y4 about 0.6 V below vdd} 2180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -480 0 0 {name=MDA l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l53 lab=a}
C {lab_pin.sym} 2080 -480 0 0 {name=l54 lab=a}
C {lab_pin.sym} 2120 -450 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2120 -480 0 1 {name=l56 lab=vss}
T {mirror input, two units of W/L 1, long for matching, so that a sits near n4} 2180 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -360 0 0 {name=MD l=4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l57 lab=n4}
C {lab_pin.sym} 2080 -360 0 0 {name=l58 lab=a}
C {lab_pin.sym} 2120 -330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2120 -360 0 1 {name=l60 lab=vss}
T {pulls n4 down, may sit in triode, two units as MDA} 2180 -380 0 0 0.2 0.2 {}
T {n4 pull-up} 2800 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MU l=64u w=0.35u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l62 lab=mu}
C {lab_pin.sym} 2820 -570 0 1 {name=l63 lab=n4}
C {lab_pin.sym} 2820 -600 0 1 {name=l64 lab=vdd}
T {six copies of MBP, pull-up on n4} 2880 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=MUA l=64u w=0.35u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2780 -480 0 0 {name=l66 lab=mu}
C {lab_pin.sym} 2820 -450 0 1 {name=l67 lab=a}
C {lab_pin.sym} 2820 -480 0 1 {name=l68 lab=vdd}
T {five copies of MBP, into MDA} 2880 -500 0 0 0.2 0.2 {}
T {Cascode biases} 3500 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MBU l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 3480 -600 0 0 {name=l70 lab=bp}
C {lab_pin.sym} 3520 -570 0 1 {name=l71 lab=pb}
C {lab_pin.sym} 3520 -600 0 1 {name=l72 lab=vdd}
T {PTAT mirror unit, 0.2 uA for bnc} 3580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -480 0 0 {name=MBUC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -510 0 1 {name=l73 lab=pb}
C {lab_pin.sym} 3480 -480 0 0 {name=l74 lab=bpc}
C {lab_pin.sym} 3520 -450 0 1 {name=l75 lab=bnc}
C {lab_pin.sym} 3520 -480 0 1 {name=l76 lab=vdd}
T {unit cascode} 3580 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -360 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -390 0 1 {name=l77 lab=bnc}
C {lab_pin.sym} 3480 -360 0 0 {name=l78 lab=bnc}
C {lab_pin.sym} 3520 -330 0 1 {name=l79 lab=rb}
C {lab_pin.sym} 3520 -360 0 1 {name=l80 lab=vss}
T {weak diode on R_B, sets x4 and d5} 3580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -240 0 0 {name=MBS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 1 {name=l81 lab=bpc}
C {lab_pin.sym} 3480 -240 0 0 {name=l82 lab=bnc}
C {lab_pin.sym} 3520 -210 0 1 {name=l83 lab=rb}
C {lab_pin.sym} 3520 -240 0 1 {name=l84 lab=vss}
T {quarter of MBN, about 50 nA into MBP} 3580 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -120 0 0 {name=MBP l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -150 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3480 -120 0 0 {name=l86 lab=bpc}
C {lab_pin.sym} 3520 -90 0 1 {name=l87 lab=bpc}
C {lab_pin.sym} 3520 -120 0 1 {name=l88 lab=vdd}
T {long diode, puts the units at about 10 UT} 3580 -140 0 0 0.2 0.2 {}
T {Output, four units} 4200 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MO1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4180 -600 0 0 {name=l90 lab=bp}
C {lab_pin.sym} 4220 -570 0 1 {name=l91 lab=po1}
C {lab_pin.sym} 4220 -600 0 1 {name=l92 lab=vdd}
T {PTAT mirror unit} 4280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -480 0 0 {name=MO1C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l93 lab=po1}
C {lab_pin.sym} 4180 -480 0 0 {name=l94 lab=bpc}
C {lab_pin.sym} 4220 -450 0 1 {name=l95 lab=iout}
C {lab_pin.sym} 4220 -480 0 1 {name=l96 lab=vdd}
T {unit cascode} 4280 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -360 0 0 {name=MO2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -390 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 4180 -360 0 0 {name=l98 lab=bp}
C {lab_pin.sym} 4220 -330 0 1 {name=l99 lab=po2}
C {lab_pin.sym} 4220 -360 0 1 {name=l100 lab=vdd}
T {PTAT mirror unit} 4280 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -240 0 0 {name=MO2C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 1 {name=l101 lab=po2}
C {lab_pin.sym} 4180 -240 0 0 {name=l102 lab=bpc}
C {lab_pin.sym} 4220 -210 0 1 {name=l103 lab=iout}
C {lab_pin.sym} 4220 -240 0 1 {name=l104 lab=vdd}
T {unit cascode} 4280 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -120 0 0 {name=MO3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 4180 -120 0 0 {name=l106 lab=bp}
C {lab_pin.sym} 4220 -90 0 1 {name=l107 lab=po3}
C {lab_pin.sym} 4220 -120 0 1 {name=l108 lab=vdd}
T {PTAT mirror unit} 4280 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MO3C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l109 lab=po3}
C {lab_pin.sym} 4180 0 0 0 {name=l110 lab=bpc}
C {lab_pin.sym} 4220 30 0 1 {name=l111 lab=iout}
C {lab_pin.sym} 4220 0 0 1 {name=l112 lab=vdd}
T {unit cascode} 4280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 120 0 0 {name=MO4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 90 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 4180 120 0 0 {name=l114 lab=bp}
C {lab_pin.sym} 4220 150 0 1 {name=l115 lab=po4}
C {lab_pin.sym} 4220 120 0 1 {name=l116 lab=vdd}
T {PTAT mirror unit} 4280 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 240 0 0 {name=MO4C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 210 0 1 {name=l117 lab=po4}
C {lab_pin.sym} 4180 240 0 0 {name=l118 lab=bpc}
C {lab_pin.sym} 4220 270 0 1 {name=l119 lab=iout}
C {lab_pin.sym} 4220 240 0 1 {name=l120 lab=vdd}
T {unit cascode} 4280 220 0 0 0.2 0.2 {}
T {Start-up} 4900 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -600 0 0 {name=MSWE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -630 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4880 -600 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 4920 -570 0 1 {name=l123 lab=sw6}
C {lab_pin.sym} 4920 -600 0 1 {name=l124 lab=vdd}
T {enable switch} 4980 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -480 0 0 {name=MSW_5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -510 0 1 {name=l125 lab=sw6}
C {lab_pin.sym} 4880 -480 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 4920 -450 0 1 {name=l127 lab=sw5}
C {lab_pin.sym} 4920 -480 0 1 {name=l128 lab=vdd}
T {weak pull-up} 4980 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -360 0 0 {name=MSW_4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -390 0 1 {name=l129 lab=sw5}
C {lab_pin.sym} 4880 -360 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 4920 -330 0 1 {name=l131 lab=sw4}
C {lab_pin.sym} 4920 -360 0 1 {name=l132 lab=vdd}
T {weak pull-up} 4980 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -240 0 0 {name=MSW_3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -270 0 1 {name=l133 lab=sw4}
C {lab_pin.sym} 4880 -240 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 4920 -210 0 1 {name=l135 lab=sw3}
C {lab_pin.sym} 4920 -240 0 1 {name=l136 lab=vdd}
T {weak pull-up} 4980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -120 0 0 {name=MSW_2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -150 0 1 {name=l137 lab=sw3}
C {lab_pin.sym} 4880 -120 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 4920 -90 0 1 {name=l139 lab=sw2}
C {lab_pin.sym} 4920 -120 0 1 {name=l140 lab=vdd}
T {weak pull-up} 4980 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MSW_1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l141 lab=sw2}
C {lab_pin.sym} 4880 0 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 4920 30 0 1 {name=l143 lab=sw1}
C {lab_pin.sym} 4920 0 0 1 {name=l144 lab=vdd}
T {weak pull-up} 4980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 120 0 0 {name=MSW l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 90 0 1 {name=l145 lab=sw1}
C {lab_pin.sym} 4880 120 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 4920 150 0 1 {name=l147 lab=st}
C {lab_pin.sym} 4920 120 0 1 {name=l148 lab=vdd}
T {six in series, about 10 nA, gates on vss to keep enb off st} 4980 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 240 0 0 {name=MSS l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 210 0 1 {name=l149 lab=st}
C {lab_pin.sym} 4880 240 0 0 {name=l150 lab=bnc}
C {lab_pin.sym} 4920 270 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 4920 240 0 1 {name=l152 lab=vss}
T {clears st once bnc is up} 4980 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 360 0 0 {name=MSI l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 330 0 1 {name=l153 lab=bp}
C {lab_pin.sym} 4880 360 0 0 {name=l154 lab=st}
C {lab_pin.sym} 4920 390 0 1 {name=l155 lab=si}
C {lab_pin.sym} 4920 360 0 1 {name=l156 lab=vss}
T {injector on bp, long for its leakage at ff 125 C} 4980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 480 0 0 {name=MSI2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 450 0 1 {name=l157 lab=bpc}
C {lab_pin.sym} 4880 480 0 0 {name=l158 lab=st}
C {lab_pin.sym} 4920 510 0 1 {name=l159 lab=si}
C {lab_pin.sym} 4920 480 0 1 {name=l160 lab=vss}
T {injector on bpc} 4980 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 600 0 0 {name=MSIC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 570 0 1 {name=l161 lab=si}
C {lab_pin.sym} 4880 600 0 0 {name=l162 lab=en}
C {lab_pin.sym} 4920 630 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4920 600 0 1 {name=l164 lab=vss}
T {enable switch under both injectors} 4980 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 720 0 0 {name=MS4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 690 0 1 {name=l165 lab=st}
C {lab_pin.sym} 4880 720 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 4920 750 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 4920 720 0 1 {name=l168 lab=vss}
T {clears st while en is low, weak so that it cannot drain CK's kick before enb falls} 4980 700 0 0 0.2 0.2 {}
T {Enable} 5600 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=MIENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -630 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 5580 -600 0 0 {name=l170 lab=en}
C {lab_pin.sym} 5620 -570 0 1 {name=l171 lab=enb}
C {lab_pin.sym} 5620 -600 0 1 {name=l172 lab=vdd}
T {inverter} 5680 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -480 0 0 {name=MIENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -510 0 1 {name=l173 lab=enb}
C {lab_pin.sym} 5580 -480 0 0 {name=l174 lab=en}
C {lab_pin.sym} 5620 -450 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 5620 -480 0 1 {name=l176 lab=vss}
T {inverter} 5680 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -360 0 0 {name=MOFFBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -390 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 5580 -360 0 0 {name=l178 lab=en}
C {lab_pin.sym} 5620 -330 0 1 {name=l179 lab=bp}
C {lab_pin.sym} 5620 -360 0 1 {name=l180 lab=vdd}
T {bp to vdd while off} 5680 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -240 0 0 {name=MOFFBPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 5580 -240 0 0 {name=l182 lab=en}
C {lab_pin.sym} 5620 -210 0 1 {name=l183 lab=bpc}
C {lab_pin.sym} 5620 -240 0 1 {name=l184 lab=vdd}
T {bpc to vdd while off} 5680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -120 0 0 {name=MOFFY4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -150 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 5580 -120 0 0 {name=l186 lab=en}
C {lab_pin.sym} 5620 -90 0 1 {name=l187 lab=y4}
C {lab_pin.sym} 5620 -120 0 1 {name=l188 lab=vdd}
T {y4 to vdd, so MA is off} 5680 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MOFFN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l189 lab=n4}
C {lab_pin.sym} 5580 0 0 0 {name=l190 lab=enb}
C {lab_pin.sym} 5620 30 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 5620 0 0 1 {name=l192 lab=vss}
T {n4 to vss while off} 5680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 120 0 0 {name=MOFFBNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 90 0 1 {name=l193 lab=bnc}
C {lab_pin.sym} 5580 120 0 0 {name=l194 lab=enb}
C {lab_pin.sym} 5620 150 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 5620 120 0 1 {name=l196 lab=vss}
T {bnc to vss while off} 5680 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 240 0 0 {name=MQS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 210 0 1 {name=l197 lab=qs}
C {lab_pin.sym} 5580 240 0 0 {name=l198 lab=en}
C {lab_pin.sym} 5620 270 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 5620 240 0 1 {name=l200 lab=vss}
T {opens the return of all core branches while off, about 0.3 kOhm on} 5680 220 0 0 0.2 0.2 {}
T {R_P, five units} 0 960 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RP1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l201 lab=s5}
C {lab_pin.sym} 0 1070 0 1 {name=l202 lab=rp1}
C {sg13g2_pr/rppd.sym} 120 1040 0 0 {name=RP2 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1010 0 1 {name=l203 lab=rp1}
C {lab_pin.sym} 120 1070 0 1 {name=l204 lab=rp2}
C {sg13g2_pr/rppd.sym} 240 1040 0 0 {name=RP3 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1010 0 1 {name=l205 lab=rp2}
C {lab_pin.sym} 240 1070 0 1 {name=l206 lab=rp3}
C {sg13g2_pr/rppd.sym} 360 1040 0 0 {name=RP4 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1010 0 1 {name=l207 lab=rp3}
C {lab_pin.sym} 360 1070 0 1 {name=l208 lab=rp4}
C {sg13g2_pr/rppd.sym} 480 1040 0 0 {name=RP5 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1010 0 1 {name=l209 lab=rp4}
C {lab_pin.sym} 480 1070 0 1 {name=l210 lab=q}
T {R_P returns to q, the common source of M4 and R_P} 0 1100 0 0 0.2 0.2 {}
T {R_Q, two units} 0 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1340 0 0 {name=RQ1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1310 0 1 {name=l211 lab=q}
C {lab_pin.sym} 0 1370 0 1 {name=l212 lab=rq1}
C {sg13g2_pr/rppd.sym} 120 1340 0 0 {name=RQ2 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1310 0 1 {name=l213 lab=rq1}
C {lab_pin.sym} 120 1370 0 1 {name=l214 lab=qs}
T {lifts q so that n4 stays above vss at ff 125 C, where M4 needs a gate below its source} 0 1400 0 0 0.2 0.2 {}
T {R_B, sixteen units} 0 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1640 0 0 {name=RB1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1610 0 1 {name=l215 lab=rb}
C {lab_pin.sym} 0 1670 0 1 {name=l216 lab=rb1}
C {sg13g2_pr/rppd.sym} 120 1640 0 0 {name=RB2 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1610 0 1 {name=l217 lab=rb1}
C {lab_pin.sym} 120 1670 0 1 {name=l218 lab=rb2}
C {sg13g2_pr/rppd.sym} 240 1640 0 0 {name=RB3 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1610 0 1 {name=l219 lab=rb2}
C {lab_pin.sym} 240 1670 0 1 {name=l220 lab=rb3}
C {sg13g2_pr/rppd.sym} 360 1640 0 0 {name=RB4 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1610 0 1 {name=l221 lab=rb3}
C {lab_pin.sym} 360 1670 0 1 {name=l222 lab=rb4}
C {sg13g2_pr/rppd.sym} 480 1640 0 0 {name=RB5 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1610 0 1 {name=l223 lab=rb4}
C {lab_pin.sym} 480 1670 0 1 {name=l224 lab=rb5}
C {sg13g2_pr/rppd.sym} 600 1640 0 0 {name=RB6 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1610 0 1 {name=l225 lab=rb5}
C {lab_pin.sym} 600 1670 0 1 {name=l226 lab=rb6}
C {sg13g2_pr/rppd.sym} 720 1640 0 0 {name=RB7 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1610 0 1 {name=l227 lab=rb6}
C {lab_pin.sym} 720 1670 0 1 {name=l228 lab=rb7}
C {sg13g2_pr/rppd.sym} 840 1640 0 0 {name=RB8 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1610 0 1 {name=l229 lab=rb7}
C {lab_pin.sym} 840 1670 0 1 {name=l230 lab=rb8}
C {sg13g2_pr/rppd.sym} 960 1640 0 0 {name=RB9 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1610 0 1 {name=l231 lab=rb8}
C {lab_pin.sym} 960 1670 0 1 {name=l232 lab=rb9}
C {sg13g2_pr/rppd.sym} 1080 1640 0 0 {name=RB10 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1610 0 1 {name=l233 lab=rb9}
C {lab_pin.sym} 1080 1670 0 1 {name=l234 lab=rb10}
C {sg13g2_pr/rppd.sym} 1200 1640 0 0 {name=RB11 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1610 0 1 {name=l235 lab=rb10}
C {lab_pin.sym} 1200 1670 0 1 {name=l236 lab=rb11}
C {sg13g2_pr/rppd.sym} 1320 1640 0 0 {name=RB12 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1610 0 1 {name=l237 lab=rb11}
C {lab_pin.sym} 1320 1670 0 1 {name=l238 lab=rb12}
C {sg13g2_pr/rppd.sym} 1440 1640 0 0 {name=RB13 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1610 0 1 {name=l239 lab=rb12}
C {lab_pin.sym} 1440 1670 0 1 {name=l240 lab=rb13}
C {sg13g2_pr/rppd.sym} 1560 1640 0 0 {name=RB14 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1610 0 1 {name=l241 lab=rb13}
C {lab_pin.sym} 1560 1670 0 1 {name=l242 lab=rb14}
C {sg13g2_pr/rppd.sym} 1680 1640 0 0 {name=RB15 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1610 0 1 {name=l243 lab=rb14}
C {lab_pin.sym} 1680 1670 0 1 {name=l244 lab=rb15}
C {sg13g2_pr/rppd.sym} 1800 1640 0 0 {name=RB16 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1610 0 1 {name=l245 lab=rb15}
C {lab_pin.sym} 1800 1670 0 1 {name=l246 lab=q}
T {MBN and MBS currents make about 8 UT across R_B, so Vds of M4 and M5 is about 9.5 UT} 0 1700 0 0 0.2 0.2 {}
T {Capacitors} 0 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1940 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 1910 0 1 {name=l247 lab=n4}
C {lab_pin.sym} 0 1970 0 1 {name=l248 lab=y4}
C {sg13g2_pr/cap_cmim.sym} 120 1940 0 0 {name=CK model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 120 1910 0 1 {name=l249 lab=en}
C {lab_pin.sym} 120 1970 0 1 {name=l250 lab=st}
T {CC splits the poles of the M4 loop, CK lifts st at the rise of en} 0 2000 0 0 0.2 0.2 {}
T {Wire loads} 0 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=C1 model=cparasitic C=261f spiceprefix=X}
C {lab_pin.sym} 0 2210 0 1 {name=l251 lab=bp}
C {lab_pin.sym} 0 2270 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 2240 0 0 {name=C2 model=cparasitic C=309f spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l253 lab=bpc}
C {lab_pin.sym} 120 2270 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2240 0 0 {name=C3 model=cparasitic C=74f spiceprefix=X}
C {lab_pin.sym} 240 2210 0 1 {name=l255 lab=y4}
C {lab_pin.sym} 240 2270 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2240 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 2210 0 1 {name=l257 lab=x4}
C {lab_pin.sym} 360 2270 0 1 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2240 0 0 {name=C5 model=cparasitic C=117f spiceprefix=X}
C {lab_pin.sym} 480 2210 0 1 {name=l259 lab=n4}
C {lab_pin.sym} 480 2270 0 1 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2240 0 0 {name=C6 model=cparasitic C=161f spiceprefix=X}
C {lab_pin.sym} 600 2210 0 1 {name=l261 lab=d5}
C {lab_pin.sym} 600 2270 0 1 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2240 0 0 {name=C7 model=cparasitic C=97f spiceprefix=X}
C {lab_pin.sym} 720 2210 0 1 {name=l263 lab=s5}
C {lab_pin.sym} 720 2270 0 1 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2240 0 0 {name=C8 model=cparasitic C=34f spiceprefix=X}
C {lab_pin.sym} 840 2210 0 1 {name=l265 lab=q}
C {lab_pin.sym} 840 2270 0 1 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2240 0 0 {name=C9 model=cparasitic C=106f spiceprefix=X}
C {lab_pin.sym} 960 2210 0 1 {name=l267 lab=bnc}
C {lab_pin.sym} 960 2270 0 1 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2240 0 0 {name=C10 model=cparasitic C=29f spiceprefix=X}
C {lab_pin.sym} 1080 2210 0 1 {name=l269 lab=iout}
C {lab_pin.sym} 1080 2270 0 1 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2240 0 0 {name=C11 model=cparasitic C=67f spiceprefix=X}
C {lab_pin.sym} 1200 2210 0 1 {name=l271 lab=st}
C {lab_pin.sym} 1200 2270 0 1 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 2240 0 0 {name=C12 model=cparasitic C=54f spiceprefix=X}
C {lab_pin.sym} 1320 2210 0 1 {name=l273 lab=a}
C {lab_pin.sym} 1320 2270 0 1 {name=l274 lab=vss}
T {From the extracted layout, each net's whole capacitance to the other nets} 0 2300 0 0 0.2 0.2 {}
