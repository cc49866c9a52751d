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
T {M5, sixteen units} 700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l33 lab=d5}
C {lab_pin.sym} 680 -600 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 720 -570 0 1 {name=l35 lab=s5}
C {lab_pin.sym} 720 -600 0 1 {name=l36 lab=vss}
T {unit 0 of K = 16, identical to M4} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=M5_1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l37 lab=d5}
C {lab_pin.sym} 680 -480 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 720 -450 0 1 {name=l39 lab=s5}
C {lab_pin.sym} 720 -480 0 1 {name=l40 lab=vss}
T {unit 1 of K = 16, identical to M4} 780 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -360 0 0 {name=M5_2 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l41 lab=d5}
C {lab_pin.sym} 680 -360 0 0 {name=l42 lab=n4}
C {lab_pin.sym} 720 -330 0 1 {name=l43 lab=s5}
C {lab_pin.sym} 720 -360 0 1 {name=l44 lab=vss}
T {unit 2 of K = 16, identical to M4} 780 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=M5_3 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l45 lab=d5}
C {lab_pin.sym} 680 -240 0 0 {name=l46 lab=n4}
C {lab_pin.sym} 720 -210 0 1 {name=l47 lab=s5}
C {lab_pin.sym} 720 -240 0 1 {name=l48 lab=vss}
T {unit 3 of K = 16, identical to M4} 780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M5_4 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l49 lab=d5}
C {lab_pin.sym} 680 -120 0 0 {name=l50 lab=n4}
C {lab_pin.sym} 720 -90 0 1 {name=l51 lab=s5}
C {lab_pin.sym} 720 -120 0 1 {name=l52 lab=vss}
T {unit 4 of K = 16, identical to M4} 780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M5_5 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l53 lab=d5}
C {lab_pin.sym} 680 0 0 0 {name=l54 lab=n4}
C {lab_pin.sym} 720 30 0 1 {name=l55 lab=s5}
C {lab_pin.sym} 720 0 0 1 {name=l56 lab=vss}
T {unit 5 of K = 16, identical to M4} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=M5_6 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l57 lab=d5}
C {lab_pin.sym} 680 120 0 0 {name=l58 lab=n4}
C {lab_pin.sym} 720 150 0 1 {name=l59 lab=s5}
C {lab_pin.sym} 720 120 0 1 {name=l60 lab=vss}
T {unit 6 of K = 16, identical to M4} 780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=M5_7 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l61 lab=d5}
C {lab_pin.sym} 680 240 0 0 {name=l62 lab=n4}
C {lab_pin.sym} 720 270 0 1 {name=l63 lab=s5}
C {lab_pin.sym} 720 240 0 1 {name=l64 lab=vss}
T {unit 7 of K = 16, identical to M4} 780 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=M5_8 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l65 lab=d5}
C {lab_pin.sym} 680 360 0 0 {name=l66 lab=n4}
C {lab_pin.sym} 720 390 0 1 {name=l67 lab=s5}
C {lab_pin.sym} 720 360 0 1 {name=l68 lab=vss}
T {unit 8 of K = 16, identical to M4} 780 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M5_9 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l69 lab=d5}
C {lab_pin.sym} 680 480 0 0 {name=l70 lab=n4}
C {lab_pin.sym} 720 510 0 1 {name=l71 lab=s5}
C {lab_pin.sym} 720 480 0 1 {name=l72 lab=vss}
T {unit 9 of K = 16, identical to M4} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M5_10 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l73 lab=d5}
C {lab_pin.sym} 680 600 0 0 {name=l74 lab=n4}
C {lab_pin.sym} 720 630 0 1 {name=l75 lab=s5}
C {lab_pin.sym} 720 600 0 1 {name=l76 lab=vss}
T {unit 10 of K = 16, identical to M4} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 720 0 0 {name=M5_11 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l77 lab=d5}
C {lab_pin.sym} 680 720 0 0 {name=l78 lab=n4}
C {lab_pin.sym} 720 750 0 1 {name=l79 lab=s5}
C {lab_pin.sym} 720 720 0 1 {name=l80 lab=vss}
T {unit 11 of K = 16, identical to M4} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=M5_12 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 1 {name=l81 lab=d5}
C {lab_pin.sym} 680 840 0 0 {name=l82 lab=n4}
C {lab_pin.sym} 720 870 0 1 {name=l83 lab=s5}
C {lab_pin.sym} 720 840 0 1 {name=l84 lab=vss}
T {unit 12 of K = 16, identical to M4} 780 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=M5_13 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l85 lab=d5}
C {lab_pin.sym} 680 960 0 0 {name=l86 lab=n4}
C {lab_pin.sym} 720 990 0 1 {name=l87 lab=s5}
C {lab_pin.sym} 720 960 0 1 {name=l88 lab=vss}
T {unit 13 of K = 16, identical to M4} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=M5_14 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1050 0 1 {name=l89 lab=d5}
C {lab_pin.sym} 680 1080 0 0 {name=l90 lab=n4}
C {lab_pin.sym} 720 1110 0 1 {name=l91 lab=s5}
C {lab_pin.sym} 720 1080 0 1 {name=l92 lab=vss}
T {unit 14 of K = 16, identical to M4} 780 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=M5_15 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l93 lab=d5}
C {lab_pin.sym} 680 1200 0 0 {name=l94 lab=n4}
C {lab_pin.sym} 720 1230 0 1 {name=l95 lab=s5}
C {lab_pin.sym} 720 1200 0 1 {name=l96 lab=vss}
T {unit 15 of K = 16, identical to M4} 780 1180 0 0 0.2 0.2 {}
T {M5 cascode, sixteen units} 1400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MN5C l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l97 lab=bp}
C {lab_pin.sym} 1380 -600 0 0 {name=l98 lab=bnc}
C {lab_pin.sym} 1420 -570 0 1 {name=l99 lab=d5}
C {lab_pin.sym} 1420 -600 0 1 {name=l100 lab=vss}
T {unit 0 of 16, identical to MN4C} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MN5C_1 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l101 lab=bp}
C {lab_pin.sym} 1380 -480 0 0 {name=l102 lab=bnc}
C {lab_pin.sym} 1420 -450 0 1 {name=l103 lab=d5}
C {lab_pin.sym} 1420 -480 0 1 {name=l104 lab=vss}
T {unit 1 of 16, identical to MN4C} 1480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -360 0 0 {name=MN5C_2 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l105 lab=bp}
C {lab_pin.sym} 1380 -360 0 0 {name=l106 lab=bnc}
C {lab_pin.sym} 1420 -330 0 1 {name=l107 lab=d5}
C {lab_pin.sym} 1420 -360 0 1 {name=l108 lab=vss}
T {unit 2 of 16, identical to MN4C} 1480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=MN5C_3 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l109 lab=bp}
C {lab_pin.sym} 1380 -240 0 0 {name=l110 lab=bnc}
C {lab_pin.sym} 1420 -210 0 1 {name=l111 lab=d5}
C {lab_pin.sym} 1420 -240 0 1 {name=l112 lab=vss}
T {unit 3 of 16, identical to MN4C} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MN5C_4 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l113 lab=bp}
C {lab_pin.sym} 1380 -120 0 0 {name=l114 lab=bnc}
C {lab_pin.sym} 1420 -90 0 1 {name=l115 lab=d5}
C {lab_pin.sym} 1420 -120 0 1 {name=l116 lab=vss}
T {unit 4 of 16, identical to MN4C} 1480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN5C_5 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l117 lab=bp}
C {lab_pin.sym} 1380 0 0 0 {name=l118 lab=bnc}
C {lab_pin.sym} 1420 30 0 1 {name=l119 lab=d5}
C {lab_pin.sym} 1420 0 0 1 {name=l120 lab=vss}
T {unit 5 of 16, identical to MN4C} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MN5C_6 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l121 lab=bp}
C {lab_pin.sym} 1380 120 0 0 {name=l122 lab=bnc}
C {lab_pin.sym} 1420 150 0 1 {name=l123 lab=d5}
C {lab_pin.sym} 1420 120 0 1 {name=l124 lab=vss}
T {unit 6 of 16, identical to MN4C} 1480 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MN5C_7 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l125 lab=bp}
C {lab_pin.sym} 1380 240 0 0 {name=l126 lab=bnc}
C {lab_pin.sym} 1420 270 0 1 {name=l127 lab=d5}
C {lab_pin.sym} 1420 240 0 1 {name=l128 lab=vss}
T {unit 7 of 16, identical to MN4C} 1480 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MN5C_8 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l129 lab=bp}
C {lab_pin.sym} 1380 360 0 0 {name=l130 lab=bnc}
C {lab_pin.sym} 1420 390 0 1 {name=l131 lab=d5}
C {lab_pin.sym} 1420 360 0 1 {name=l132 lab=vss}
T {unit 8 of 16, identical to MN4C} 1480 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MN5C_9 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l133 lab=bp}
C {lab_pin.sym} 1380 480 0 0 {name=l134 lab=bnc}
C {lab_pin.sym} 1420 510 0 1 {name=l135 lab=d5}
C {lab_pin.sym} 1420 480 0 1 {name=l136 lab=vss}
T {unit 9 of 16, identical to MN4C} 1480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MN5C_10 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l137 lab=bp}
C {lab_pin.sym} 1380 600 0 0 {name=l138 lab=bnc}
C {lab_pin.sym} 1420 630 0 1 {name=l139 lab=d5}
C {lab_pin.sym} 1420 600 0 1 {name=l140 lab=vss}
T {unit 10 of 16, identical to MN4C} 1480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MN5C_11 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l141 lab=bp}
C {lab_pin.sym} 1380 720 0 0 {name=l142 lab=bnc}
C {lab_pin.sym} 1420 750 0 1 {name=l143 lab=d5}
C {lab_pin.sym} 1420 720 0 1 {name=l144 lab=vss}
T {unit 11 of 16, identical to MN4C} 1480 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 840 0 0 {name=MN5C_12 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l145 lab=bp}
C {lab_pin.sym} 1380 840 0 0 {name=l146 lab=bnc}
C {lab_pin.sym} 1420 870 0 1 {name=l147 lab=d5}
C {lab_pin.sym} 1420 840 0 1 {name=l148 lab=vss}
T {unit 12 of 16, identical to MN4C} 1480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=MN5C_13 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l149 lab=bp}
C {lab_pin.sym} 1380 960 0 0 {name=l150 lab=bnc}
C {lab_pin.sym} 1420 990 0 1 {name=l151 lab=d5}
C {lab_pin.sym} 1420 960 0 1 {name=l152 lab=vss}
T {unit 13 of 16, identical to MN4C} 1480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1080 0 0 {name=MN5C_14 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l153 lab=bp}
C {lab_pin.sym} 1380 1080 0 0 {name=l154 lab=bnc}
C {lab_pin.sym} 1420 1110 0 1 {name=l155 lab=d5}
C {lab_pin.sym} 1420 1080 0 1 {name=l156 lab=vss}
T {unit 14 of 16, identical to MN4C} 1480 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MN5C_15 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l157 lab=bp}
C {lab_pin.sym} 1380 1200 0 0 {name=l158 lab=bnc}
C {lab_pin.sym} 1420 1230 0 1 {name=l159 lab=d5}
C {lab_pin.sym} 1420 1200 0 1 {name=l160 lab=vss}
T {unit 15 of 16, identical to MN4C} 1480 1180 0 0 0.2 0.2 {}
T {M4 branch} 2100 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l161 lab=x4}
C {lab_pin.sym} 2080 -600 0 0 {name=l162 lab=n4}
C {lab_pin.sym} 2120 -570 0 1 {name=l163 lab=q}
C {lab_pin.sym} 2120 -600 0 1 {name=l164 lab=vss}
T {W/L 20 at 0.45 uA, inversion coefficient under 0.1} 2180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -480 0 0 {name=MN4C l=1u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l165 lab=y4}
C {lab_pin.sym} 2080 -480 0 0 {name=l166 lab=bnc}
C {lab_pin.sym} 2120 -450 0 1 {name=l167 lab=x4}
C {lab_pin.sym} 2120 -480 0 1 {name=l168 lab=vss}
T {one unit, its source sits UT ln 16 below d5} 2180 -500 0 0 0.2 0.2 {}
T {M4 loop amplifier} 2800 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MA l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l170 lab=ma}
C {lab_pin.sym} 2820 -570 0 1 {name=l171 lab=a}
C {lab_pin.sym} 2820 -600 0 1 {name=l172 lab=vdd}
T {strong inversion, holds y4 about 0.6 V below vdd} 2880 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -480 0 0 {name=MDA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l173 lab=a}
C {lab_pin.sym} 2780 -480 0 0 {name=l174 lab=a}
C {lab_pin.sym} 2820 -450 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2820 -480 0 1 {name=l176 lab=vss}
T {mirror input, wide so that a sits near n4} 2880 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -360 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 1 {name=l177 lab=n4}
C {lab_pin.sym} 2780 -360 0 0 {name=l178 lab=a}
C {lab_pin.sym} 2820 -330 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2820 -360 0 1 {name=l180 lab=vss}
T {pulls n4 down, may sit in triode} 2880 -380 0 0 0.2 0.2 {}
T {n4 pull-up} 3500 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MU l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 3480 -600 0 0 {name=l182 lab=mu}
C {lab_pin.sym} 3520 -570 0 1 {name=l183 lab=n4}
C {lab_pin.sym} 3520 -600 0 1 {name=l184 lab=vdd}
T {copy 0 of 6 of MBP, pull-up on n4} 3580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -480 0 0 {name=MU_1 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -510 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3480 -480 0 0 {name=l186 lab=mu}
C {lab_pin.sym} 3520 -450 0 1 {name=l187 lab=n4}
C {lab_pin.sym} 3520 -480 0 1 {name=l188 lab=vdd}
T {copy 1 of 6 of MBP, pull-up on n4} 3580 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -360 0 0 {name=MU_2 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -390 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3480 -360 0 0 {name=l190 lab=mu}
C {lab_pin.sym} 3520 -330 0 1 {name=l191 lab=n4}
C {lab_pin.sym} 3520 -360 0 1 {name=l192 lab=vdd}
T {copy 2 of 6 of MBP, pull-up on n4} 3580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -240 0 0 {name=MU_3 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 3480 -240 0 0 {name=l194 lab=mu}
C {lab_pin.sym} 3520 -210 0 1 {name=l195 lab=n4}
C {lab_pin.sym} 3520 -240 0 1 {name=l196 lab=vdd}
T {copy 3 of 6 of MBP, pull-up on n4} 3580 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -120 0 0 {name=MU_4 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -150 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 3480 -120 0 0 {name=l198 lab=mu}
C {lab_pin.sym} 3520 -90 0 1 {name=l199 lab=n4}
C {lab_pin.sym} 3520 -120 0 1 {name=l200 lab=vdd}
T {copy 4 of 6 of MBP, pull-up on n4} 3580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MU_5 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l202 lab=mu}
C {lab_pin.sym} 3520 30 0 1 {name=l203 lab=n4}
C {lab_pin.sym} 3520 0 0 1 {name=l204 lab=vdd}
T {copy 5 of 6 of MBP, pull-up on n4} 3580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=MUA l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 90 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 3480 120 0 0 {name=l206 lab=mu}
C {lab_pin.sym} 3520 150 0 1 {name=l207 lab=a}
C {lab_pin.sym} 3520 120 0 1 {name=l208 lab=vdd}
T {copy 0 of 5 of MBP, into MDA} 3580 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 240 0 0 {name=MUA_1 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 210 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 3480 240 0 0 {name=l210 lab=mu}
C {lab_pin.sym} 3520 270 0 1 {name=l211 lab=a}
C {lab_pin.sym} 3520 240 0 1 {name=l212 lab=vdd}
T {copy 1 of 5 of MBP, into MDA} 3580 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 360 0 0 {name=MUA_2 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 3480 360 0 0 {name=l214 lab=mu}
C {lab_pin.sym} 3520 390 0 1 {name=l215 lab=a}
C {lab_pin.sym} 3520 360 0 1 {name=l216 lab=vdd}
T {copy 2 of 5 of MBP, into MDA} 3580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 480 0 0 {name=MUA_3 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 3480 480 0 0 {name=l218 lab=mu}
C {lab_pin.sym} 3520 510 0 1 {name=l219 lab=a}
C {lab_pin.sym} 3520 480 0 1 {name=l220 lab=vdd}
T {copy 3 of 5 of MBP, into MDA} 3580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MUA_4 l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3480 600 0 0 {name=l222 lab=mu}
C {lab_pin.sym} 3520 630 0 1 {name=l223 lab=a}
C {lab_pin.sym} 3520 600 0 1 {name=l224 lab=vdd}
T {copy 4 of 5 of MBP, into MDA} 3580 580 0 0 0.2 0.2 {}
T {Cascode biases} 4200 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MBU l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 4180 -600 0 0 {name=l226 lab=bp}
C {lab_pin.sym} 4220 -570 0 1 {name=l227 lab=pb}
C {lab_pin.sym} 4220 -600 0 1 {name=l228 lab=vdd}
T {PTAT mirror unit, 0.2 uA for bnc} 4280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -480 0 0 {name=MBUC l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l229 lab=pb}
C {lab_pin.sym} 4180 -480 0 0 {name=l230 lab=bpc}
C {lab_pin.sym} 4220 -450 0 1 {name=l231 lab=bnc}
C {lab_pin.sym} 4220 -480 0 1 {name=l232 lab=vdd}
T {unit cascode} 4280 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -360 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -390 0 1 {name=l233 lab=bnc}
C {lab_pin.sym} 4180 -360 0 0 {name=l234 lab=bnc}
C {lab_pin.sym} 4220 -330 0 1 {name=l235 lab=rb}
C {lab_pin.sym} 4220 -360 0 1 {name=l236 lab=vss}
T {weak diode on R_B, sets x4 and d5} 4280 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -240 0 0 {name=MBS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 1 {name=l237 lab=bpc}
C {lab_pin.sym} 4180 -240 0 0 {name=l238 lab=bnc}
C {lab_pin.sym} 4220 -210 0 1 {name=l239 lab=rb}
C {lab_pin.sym} 4220 -240 0 1 {name=l240 lab=vss}
T {quarter of MBN, about 50 nA into MBP} 4280 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -120 0 0 {name=MBP l=64u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 4180 -120 0 0 {name=l242 lab=bpc}
C {lab_pin.sym} 4220 -90 0 1 {name=l243 lab=bpc}
C {lab_pin.sym} 4220 -120 0 1 {name=l244 lab=vdd}
T {long diode, puts the units at about 10 UT} 4280 -140 0 0 0.2 0.2 {}
T {Output, four units} 4900 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -600 0 0 {name=MO1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -630 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 4880 -600 0 0 {name=l246 lab=bp}
C {lab_pin.sym} 4920 -570 0 1 {name=l247 lab=po1}
C {lab_pin.sym} 4920 -600 0 1 {name=l248 lab=vdd}
T {PTAT mirror unit} 4980 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -480 0 0 {name=MO1C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -510 0 1 {name=l249 lab=po1}
C {lab_pin.sym} 4880 -480 0 0 {name=l250 lab=bpc}
C {lab_pin.sym} 4920 -450 0 1 {name=l251 lab=iout}
C {lab_pin.sym} 4920 -480 0 1 {name=l252 lab=vdd}
T {unit cascode} 4980 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -360 0 0 {name=MO2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -390 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 4880 -360 0 0 {name=l254 lab=bp}
C {lab_pin.sym} 4920 -330 0 1 {name=l255 lab=po2}
C {lab_pin.sym} 4920 -360 0 1 {name=l256 lab=vdd}
T {PTAT mirror unit} 4980 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -240 0 0 {name=MO2C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -270 0 1 {name=l257 lab=po2}
C {lab_pin.sym} 4880 -240 0 0 {name=l258 lab=bpc}
C {lab_pin.sym} 4920 -210 0 1 {name=l259 lab=iout}
C {lab_pin.sym} 4920 -240 0 1 {name=l260 lab=vdd}
T {unit cascode} 4980 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -120 0 0 {name=MO3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -150 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 4880 -120 0 0 {name=l262 lab=bp}
C {lab_pin.sym} 4920 -90 0 1 {name=l263 lab=po3}
C {lab_pin.sym} 4920 -120 0 1 {name=l264 lab=vdd}
T {PTAT mirror unit} 4980 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MO3C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l265 lab=po3}
C {lab_pin.sym} 4880 0 0 0 {name=l266 lab=bpc}
C {lab_pin.sym} 4920 30 0 1 {name=l267 lab=iout}
C {lab_pin.sym} 4920 0 0 1 {name=l268 lab=vdd}
T {unit cascode} 4980 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 120 0 0 {name=MO4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 90 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 4880 120 0 0 {name=l270 lab=bp}
C {lab_pin.sym} 4920 150 0 1 {name=l271 lab=po4}
C {lab_pin.sym} 4920 120 0 1 {name=l272 lab=vdd}
T {PTAT mirror unit} 4980 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 240 0 0 {name=MO4C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 210 0 1 {name=l273 lab=po4}
C {lab_pin.sym} 4880 240 0 0 {name=l274 lab=bpc}
C {lab_pin.sym} 4920 270 0 1 {name=l275 lab=iout}
C {lab_pin.sym} 4920 240 0 1 {name=l276 lab=vdd}
T {unit cascode} 4980 220 0 0 0.2 0.2 {}
T {Start-up} 5600 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=MSWE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -630 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 5580 -600 0 0 {name=l278 lab=enb}
C {lab_pin.sym} 5620 -570 0 1 {name=l279 lab=sw6}
C {lab_pin.sym} 5620 -600 0 1 {name=l280 lab=vdd}
T {enable switch} 5680 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -480 0 0 {name=MSW_5 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -510 0 1 {name=l281 lab=sw6}
C {lab_pin.sym} 5580 -480 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 5620 -450 0 1 {name=l283 lab=sw5}
C {lab_pin.sym} 5620 -480 0 1 {name=l284 lab=vdd}
T {weak pull-up} 5680 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -360 0 0 {name=MSW_4 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -390 0 1 {name=l285 lab=sw5}
C {lab_pin.sym} 5580 -360 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 5620 -330 0 1 {name=l287 lab=sw4}
C {lab_pin.sym} 5620 -360 0 1 {name=l288 lab=vdd}
T {weak pull-up} 5680 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -240 0 0 {name=MSW_3 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 1 {name=l289 lab=sw4}
C {lab_pin.sym} 5580 -240 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 5620 -210 0 1 {name=l291 lab=sw3}
C {lab_pin.sym} 5620 -240 0 1 {name=l292 lab=vdd}
T {weak pull-up} 5680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -120 0 0 {name=MSW_2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -150 0 1 {name=l293 lab=sw3}
C {lab_pin.sym} 5580 -120 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 5620 -90 0 1 {name=l295 lab=sw2}
C {lab_pin.sym} 5620 -120 0 1 {name=l296 lab=vdd}
T {weak pull-up} 5680 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MSW_1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l297 lab=sw2}
C {lab_pin.sym} 5580 0 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 5620 30 0 1 {name=l299 lab=sw1}
C {lab_pin.sym} 5620 0 0 1 {name=l300 lab=vdd}
T {weak pull-up} 5680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 120 0 0 {name=MSW l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 90 0 1 {name=l301 lab=sw1}
C {lab_pin.sym} 5580 120 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 5620 150 0 1 {name=l303 lab=st}
C {lab_pin.sym} 5620 120 0 1 {name=l304 lab=vdd}
T {six in series, about 10 nA, gates on vss to keep enb off st} 5680 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 240 0 0 {name=MSS l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 210 0 1 {name=l305 lab=st}
C {lab_pin.sym} 5580 240 0 0 {name=l306 lab=bnc}
C {lab_pin.sym} 5620 270 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 5620 240 0 1 {name=l308 lab=vss}
T {clears st once bnc is up} 5680 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 360 0 0 {name=MSI l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 330 0 1 {name=l309 lab=bp}
C {lab_pin.sym} 5580 360 0 0 {name=l310 lab=st}
C {lab_pin.sym} 5620 390 0 1 {name=l311 lab=si}
C {lab_pin.sym} 5620 360 0 1 {name=l312 lab=vss}
T {injector on bp, long for its leakage at ff 125 C} 5680 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 480 0 0 {name=MSI2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 450 0 1 {name=l313 lab=bpc}
C {lab_pin.sym} 5580 480 0 0 {name=l314 lab=st}
C {lab_pin.sym} 5620 510 0 1 {name=l315 lab=si}
C {lab_pin.sym} 5620 480 0 1 {name=l316 lab=vss}
T {injector on bpc} 5680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 600 0 0 {name=MSIC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l317 lab=si}
C {lab_pin.sym} 5580 600 0 0 {name=l318 lab=en}
C {lab_pin.sym} 5620 630 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 5620 600 0 1 {name=l320 lab=vss}
T {enable switch under both injectors} 5680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 720 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 690 0 1 {name=l321 lab=st}
C {lab_pin.sym} 5580 720 0 0 {name=l322 lab=enb}
C {lab_pin.sym} 5620 750 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 5620 720 0 1 {name=l324 lab=vss}
T {clears st while en is low} 5680 700 0 0 0.2 0.2 {}
T {Enable} 6300 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -600 0 0 {name=MIENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -630 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 6280 -600 0 0 {name=l326 lab=en}
C {lab_pin.sym} 6320 -570 0 1 {name=l327 lab=enb}
C {lab_pin.sym} 6320 -600 0 1 {name=l328 lab=vdd}
T {inverter} 6380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -480 0 0 {name=MIENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -510 0 1 {name=l329 lab=enb}
C {lab_pin.sym} 6280 -480 0 0 {name=l330 lab=en}
C {lab_pin.sym} 6320 -450 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 6320 -480 0 1 {name=l332 lab=vss}
T {inverter} 6380 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -360 0 0 {name=MOFFBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -390 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 6280 -360 0 0 {name=l334 lab=en}
C {lab_pin.sym} 6320 -330 0 1 {name=l335 lab=bp}
C {lab_pin.sym} 6320 -360 0 1 {name=l336 lab=vdd}
T {bp to vdd while off} 6380 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -240 0 0 {name=MOFFBPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -270 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 6280 -240 0 0 {name=l338 lab=en}
C {lab_pin.sym} 6320 -210 0 1 {name=l339 lab=bpc}
C {lab_pin.sym} 6320 -240 0 1 {name=l340 lab=vdd}
T {bpc to vdd while off} 6380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -120 0 0 {name=MOFFY4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -150 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 6280 -120 0 0 {name=l342 lab=en}
C {lab_pin.sym} 6320 -90 0 1 {name=l343 lab=y4}
C {lab_pin.sym} 6320 -120 0 1 {name=l344 lab=vdd}
T {y4 to vdd, so MA is off} 6380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=MOFFN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l345 lab=n4}
C {lab_pin.sym} 6280 0 0 0 {name=l346 lab=enb}
C {lab_pin.sym} 6320 30 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 6320 0 0 1 {name=l348 lab=vss}
T {n4 to vss while off} 6380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 120 0 0 {name=MOFFBNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 90 0 1 {name=l349 lab=bnc}
C {lab_pin.sym} 6280 120 0 0 {name=l350 lab=enb}
C {lab_pin.sym} 6320 150 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 6320 120 0 1 {name=l352 lab=vss}
T {bnc to vss while off} 6380 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 240 0 0 {name=MQS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 210 0 1 {name=l353 lab=qs}
C {lab_pin.sym} 6280 240 0 0 {name=l354 lab=en}
C {lab_pin.sym} 6320 270 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 6320 240 0 1 {name=l356 lab=vss}
T {opens the return of all core branches while off, about 0.3 kOhm on} 6380 220 0 0 0.2 0.2 {}
T {R_P, five units} 0 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1520 0 0 {name=RP1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1490 0 1 {name=l357 lab=s5}
C {lab_pin.sym} 0 1550 0 1 {name=l358 lab=rp1}
C {sg13g2_pr/rppd.sym} 120 1520 0 0 {name=RP2 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1490 0 1 {name=l359 lab=rp1}
C {lab_pin.sym} 120 1550 0 1 {name=l360 lab=rp2}
C {sg13g2_pr/rppd.sym} 240 1520 0 0 {name=RP3 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1490 0 1 {name=l361 lab=rp2}
C {lab_pin.sym} 240 1550 0 1 {name=l362 lab=rp3}
C {sg13g2_pr/rppd.sym} 360 1520 0 0 {name=RP4 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1490 0 1 {name=l363 lab=rp3}
C {lab_pin.sym} 360 1550 0 1 {name=l364 lab=rp4}
C {sg13g2_pr/rppd.sym} 480 1520 0 0 {name=RP5 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1490 0 1 {name=l365 lab=rp4}
C {lab_pin.sym} 480 1550 0 1 {name=l366 lab=q}
T {R_P returns to q, the common source of M4 and R_P} 0 1580 0 0 0.2 0.2 {}
T {R_Q, two units} 0 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RQ1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l367 lab=q}
C {lab_pin.sym} 0 1850 0 1 {name=l368 lab=rq1}
C {sg13g2_pr/rppd.sym} 120 1820 0 0 {name=RQ2 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1790 0 1 {name=l369 lab=rq1}
C {lab_pin.sym} 120 1850 0 1 {name=l370 lab=qs}
T {lifts q so that n4 stays above vss at ff 125 C, where M4 needs a gate below its source} 0 1880 0 0 0.2 0.2 {}
T {R_B, sixteen units} 0 2040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2120 0 0 {name=RB1 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2090 0 1 {name=l371 lab=rb}
C {lab_pin.sym} 0 2150 0 1 {name=l372 lab=rb1}
C {sg13g2_pr/rppd.sym} 120 2120 0 0 {name=RB2 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2090 0 1 {name=l373 lab=rb1}
C {lab_pin.sym} 120 2150 0 1 {name=l374 lab=rb2}
C {sg13g2_pr/rppd.sym} 240 2120 0 0 {name=RB3 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2090 0 1 {name=l375 lab=rb2}
C {lab_pin.sym} 240 2150 0 1 {name=l376 lab=rb3}
C {sg13g2_pr/rppd.sym} 360 2120 0 0 {name=RB4 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2090 0 1 {name=l377 lab=rb3}
C {lab_pin.sym} 360 2150 0 1 {name=l378 lab=rb4}
C {sg13g2_pr/rppd.sym} 480 2120 0 0 {name=RB5 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 2090 0 1 {name=l379 lab=rb4}
C {lab_pin.sym} 480 2150 0 1 {name=l380 lab=rb5}
C {sg13g2_pr/rppd.sym} 600 2120 0 0 {name=RB6 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2090 0 1 {name=l381 lab=rb5}
C {lab_pin.sym} 600 2150 0 1 {name=l382 lab=rb6}
C {sg13g2_pr/rppd.sym} 720 2120 0 0 {name=RB7 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2090 0 1 {name=l383 lab=rb6}
C {lab_pin.sym} 720 2150 0 1 {name=l384 lab=rb7}
C {sg13g2_pr/rppd.sym} 840 2120 0 0 {name=RB8 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2090 0 1 {name=l385 lab=rb7}
C {lab_pin.sym} 840 2150 0 1 {name=l386 lab=rb8}
C {sg13g2_pr/rppd.sym} 960 2120 0 0 {name=RB9 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2090 0 1 {name=l387 lab=rb8}
C {lab_pin.sym} 960 2150 0 1 {name=l388 lab=rb9}
C {sg13g2_pr/rppd.sym} 1080 2120 0 0 {name=RB10 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2090 0 1 {name=l389 lab=rb9}
C {lab_pin.sym} 1080 2150 0 1 {name=l390 lab=rb10}
C {sg13g2_pr/rppd.sym} 1200 2120 0 0 {name=RB11 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2090 0 1 {name=l391 lab=rb10}
C {lab_pin.sym} 1200 2150 0 1 {name=l392 lab=rb11}
C {sg13g2_pr/rppd.sym} 1320 2120 0 0 {name=RB12 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2090 0 1 {name=l393 lab=rb11}
C {lab_pin.sym} 1320 2150 0 1 {name=l394 lab=rb12}
C {sg13g2_pr/rppd.sym} 1440 2120 0 0 {name=RB13 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2090 0 1 {name=l395 lab=rb12}
C {lab_pin.sym} 1440 2150 0 1 {name=l396 lab=rb13}
C {sg13g2_pr/rppd.sym} 1560 2120 0 0 {name=RB14 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2090 0 1 {name=l397 lab=rb13}
C {lab_pin.sym} 1560 2150 0 1 {name=l398 lab=rb14}
C {sg13g2_pr/rppd.sym} 1680 2120 0 0 {name=RB15 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2090 0 1 {name=l399 lab=rb14}
C {lab_pin.sym} 1680 2150 0 1 {name=l400 lab=rb15}
C {sg13g2_pr/rppd.sym} 1800 2120 0 0 {name=RB16 w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2090 0 1 {name=l401 lab=rb15}
C {lab_pin.sym} 1800 2150 0 1 {name=l402 lab=q}
T {MBN and MBS currents make about 8 UT across R_B, so Vds of M4 and M5 is about 9.5 UT} 0 2180 0 0 0.2 0.2 {}
T {Capacitors} 0 2340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2420 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 2390 0 1 {name=l403 lab=n4}
C {lab_pin.sym} 0 2450 0 1 {name=l404 lab=y4}
C {sg13g2_pr/cap_cmim.sym} 120 2420 0 0 {name=CK model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 120 2390 0 1 {name=l405 lab=en}
C {lab_pin.sym} 120 2450 0 1 {name=l406 lab=st}
T {CC splits the poles of the M4 loop, CK lifts st at the rise of en} 0 2480 0 0 0.2 0.2 {}
T {Wire loads} 0 2640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2720 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2690 0 1 {name=l407 lab=bp}
C {lab_pin.sym} 0 2750 0 1 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 2720 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 2690 0 1 {name=l409 lab=bpc}
C {lab_pin.sym} 120 2750 0 1 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2720 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 2690 0 1 {name=l411 lab=y4}
C {lab_pin.sym} 240 2750 0 1 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2720 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 2690 0 1 {name=l413 lab=x4}
C {lab_pin.sym} 360 2750 0 1 {name=l414 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2720 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 480 2690 0 1 {name=l415 lab=n4}
C {lab_pin.sym} 480 2750 0 1 {name=l416 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2720 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2690 0 1 {name=l417 lab=d5}
C {lab_pin.sym} 600 2750 0 1 {name=l418 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2720 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 2690 0 1 {name=l419 lab=s5}
C {lab_pin.sym} 720 2750 0 1 {name=l420 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2720 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 2690 0 1 {name=l421 lab=q}
C {lab_pin.sym} 840 2750 0 1 {name=l422 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2720 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 2690 0 1 {name=l423 lab=bnc}
C {lab_pin.sym} 960 2750 0 1 {name=l424 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2720 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 2690 0 1 {name=l425 lab=iout}
C {lab_pin.sym} 1080 2750 0 1 {name=l426 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2720 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2690 0 1 {name=l427 lab=st}
C {lab_pin.sym} 1200 2750 0 1 {name=l428 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 2720 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1320 2690 0 1 {name=l429 lab=a}
C {lab_pin.sym} 1320 2750 0 1 {name=l430 lab=vss}
