v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Five-stage current-starved ring with sharpened switch drive} 0 -760 0 0 0.4 0.4 {}
T {Written by ring5.tcl, do not edit} 0 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=bp}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=bn}
C {opin.sym} -400 -530 0 0 {name=p6 lab=out}
T {stage 1} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=s5}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=q1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {switch at the rail, fully on, matched by ring_bias's replica} 80 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=q1}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdd}
T {copy of the bias PMOS diode} 80 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MNK1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=x1}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=m1}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=vss}
T {self cascode as in ring_bias} 80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNS1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=m1}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=r1}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vss}
T {copy of the bias NMOS diode} 80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=r1}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=s5}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vss}
T {switch at the rail, matched by ring_bias's replica} 80 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vdd}
T {holds the node at its rail when off, long for low leakage hot} 80 -20 0 0 0.2 0.2 {}
T {sharpener 1} 700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MAP1 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -600 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 720 -570 0 1 {name=l27 lab=y1}
C {lab_pin.sym} 720 -600 0 1 {name=l28 lab=vdd}
T {sees the slow ramp, long for a small crowbar current} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -480 0 0 {name=MAN1 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l29 lab=y1}
C {lab_pin.sym} 680 -480 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 720 -450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -480 0 1 {name=l32 lab=vss}
T {} 780 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680 -360 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 720 -330 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 720 -360 0 1 {name=l36 lab=vdd}
T {fast edge into the next stage's switches} 780 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 680 -240 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 720 -210 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 -240 0 1 {name=l40 lab=vss}
T {} 780 -260 0 0 0.2 0.2 {}
T {stage 2} 1400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 1420 -570 0 1 {name=l43 lab=q2}
C {lab_pin.sym} 1420 -600 0 1 {name=l44 lab=vdd}
T {} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=MPS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l45 lab=q2}
C {lab_pin.sym} 1380 -480 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 1420 -450 0 1 {name=l47 lab=x2}
C {lab_pin.sym} 1420 -480 0 1 {name=l48 lab=vdd}
T {} 1480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -360 0 0 {name=MNK2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l49 lab=x2}
C {lab_pin.sym} 1380 -360 0 0 {name=l50 lab=bn}
C {lab_pin.sym} 1420 -330 0 1 {name=l51 lab=m2}
C {lab_pin.sym} 1420 -360 0 1 {name=l52 lab=vss}
T {} 1480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=MNS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l53 lab=m2}
C {lab_pin.sym} 1380 -240 0 0 {name=l54 lab=bn}
C {lab_pin.sym} 1420 -210 0 1 {name=l55 lab=r2}
C {lab_pin.sym} 1420 -240 0 1 {name=l56 lab=vss}
T {} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MNW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l57 lab=r2}
C {lab_pin.sym} 1380 -120 0 0 {name=l58 lab=s1}
C {lab_pin.sym} 1420 -90 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 -120 0 1 {name=l60 lab=vss}
T {} 1480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MF2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=x2}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1420 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=vss}
T {} 1480 -20 0 0 0.2 0.2 {}
T {sharpener 2} 2100 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MAP2 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 2120 -570 0 1 {name=l67 lab=y2}
C {lab_pin.sym} 2120 -600 0 1 {name=l68 lab=vdd}
T {} 2180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -480 0 0 {name=MAN2 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l69 lab=y2}
C {lab_pin.sym} 2080 -480 0 0 {name=l70 lab=x2}
C {lab_pin.sym} 2120 -450 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 -480 0 1 {name=l72 lab=vss}
T {} 2180 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2080 -360 0 0 {name=l74 lab=y2}
C {lab_pin.sym} 2120 -330 0 1 {name=l75 lab=s2}
C {lab_pin.sym} 2120 -360 0 1 {name=l76 lab=vdd}
T {} 2180 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -240 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l77 lab=s2}
C {lab_pin.sym} 2080 -240 0 0 {name=l78 lab=y2}
C {lab_pin.sym} 2120 -210 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 -240 0 1 {name=l80 lab=vss}
T {} 2180 -260 0 0 0.2 0.2 {}
T {stage 3} 2800 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MPW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 2820 -570 0 1 {name=l83 lab=q3}
C {lab_pin.sym} 2820 -600 0 1 {name=l84 lab=vdd}
T {} 2880 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=MPS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l85 lab=q3}
C {lab_pin.sym} 2780 -480 0 0 {name=l86 lab=bp}
C {lab_pin.sym} 2820 -450 0 1 {name=l87 lab=x3}
C {lab_pin.sym} 2820 -480 0 1 {name=l88 lab=vdd}
T {} 2880 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -360 0 0 {name=MNK3 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 1 {name=l89 lab=x3}
C {lab_pin.sym} 2780 -360 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 2820 -330 0 1 {name=l91 lab=m3}
C {lab_pin.sym} 2820 -360 0 1 {name=l92 lab=vss}
T {} 2880 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -240 0 0 {name=MNS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l93 lab=m3}
C {lab_pin.sym} 2780 -240 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 2820 -210 0 1 {name=l95 lab=r3}
C {lab_pin.sym} 2820 -240 0 1 {name=l96 lab=vss}
T {} 2880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MNW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l97 lab=r3}
C {lab_pin.sym} 2780 -120 0 0 {name=l98 lab=s2}
C {lab_pin.sym} 2820 -90 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2820 -120 0 1 {name=l100 lab=vss}
T {} 2880 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MF3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l102 lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=l103 lab=x3}
C {lab_pin.sym} 2820 0 0 1 {name=l104 lab=vdd}
T {} 2880 -20 0 0 0.2 0.2 {}
T {sharpener 3} 3500 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MAP3 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3480 -600 0 0 {name=l106 lab=x3}
C {lab_pin.sym} 3520 -570 0 1 {name=l107 lab=y3}
C {lab_pin.sym} 3520 -600 0 1 {name=l108 lab=vdd}
T {} 3580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -480 0 0 {name=MAN3 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -510 0 1 {name=l109 lab=y3}
C {lab_pin.sym} 3480 -480 0 0 {name=l110 lab=x3}
C {lab_pin.sym} 3520 -450 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3520 -480 0 1 {name=l112 lab=vss}
T {} 3580 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -360 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -390 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3480 -360 0 0 {name=l114 lab=y3}
C {lab_pin.sym} 3520 -330 0 1 {name=l115 lab=s3}
C {lab_pin.sym} 3520 -360 0 1 {name=l116 lab=vdd}
T {} 3580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -240 0 0 {name=MBN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 1 {name=l117 lab=s3}
C {lab_pin.sym} 3480 -240 0 0 {name=l118 lab=y3}
C {lab_pin.sym} 3520 -210 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3520 -240 0 1 {name=l120 lab=vss}
T {} 3580 -260 0 0 0.2 0.2 {}
T {stage 4} 4200 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MPW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4180 -600 0 0 {name=l122 lab=s3}
C {lab_pin.sym} 4220 -570 0 1 {name=l123 lab=q4}
C {lab_pin.sym} 4220 -600 0 1 {name=l124 lab=vdd}
T {} 4280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -480 0 0 {name=MPS4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l125 lab=q4}
C {lab_pin.sym} 4180 -480 0 0 {name=l126 lab=bp}
C {lab_pin.sym} 4220 -450 0 1 {name=l127 lab=x4}
C {lab_pin.sym} 4220 -480 0 1 {name=l128 lab=vdd}
T {} 4280 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -360 0 0 {name=MNK4 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -390 0 1 {name=l129 lab=x4}
C {lab_pin.sym} 4180 -360 0 0 {name=l130 lab=bn}
C {lab_pin.sym} 4220 -330 0 1 {name=l131 lab=m4}
C {lab_pin.sym} 4220 -360 0 1 {name=l132 lab=vss}
T {} 4280 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -240 0 0 {name=MNS4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 1 {name=l133 lab=m4}
C {lab_pin.sym} 4180 -240 0 0 {name=l134 lab=bn}
C {lab_pin.sym} 4220 -210 0 1 {name=l135 lab=r4}
C {lab_pin.sym} 4220 -240 0 1 {name=l136 lab=vss}
T {} 4280 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -120 0 0 {name=MNW4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 1 {name=l137 lab=r4}
C {lab_pin.sym} 4180 -120 0 0 {name=l138 lab=s3}
C {lab_pin.sym} 4220 -90 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 4220 -120 0 1 {name=l140 lab=vss}
T {} 4280 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MF4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l141 lab=x4}
C {lab_pin.sym} 4180 0 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 4220 30 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l144 lab=vss}
T {} 4280 -20 0 0 0.2 0.2 {}
T {sharpener 4} 4900 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -600 0 0 {name=MAP4 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -630 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 4880 -600 0 0 {name=l146 lab=x4}
C {lab_pin.sym} 4920 -570 0 1 {name=l147 lab=y4}
C {lab_pin.sym} 4920 -600 0 1 {name=l148 lab=vdd}
T {} 4980 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -480 0 0 {name=MAN4 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -510 0 1 {name=l149 lab=y4}
C {lab_pin.sym} 4880 -480 0 0 {name=l150 lab=x4}
C {lab_pin.sym} 4920 -450 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 4920 -480 0 1 {name=l152 lab=vss}
T {} 4980 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -360 0 0 {name=MBP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -390 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4880 -360 0 0 {name=l154 lab=y4}
C {lab_pin.sym} 4920 -330 0 1 {name=l155 lab=s4}
C {lab_pin.sym} 4920 -360 0 1 {name=l156 lab=vdd}
T {} 4980 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -240 0 0 {name=MBN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -270 0 1 {name=l157 lab=s4}
C {lab_pin.sym} 4880 -240 0 0 {name=l158 lab=y4}
C {lab_pin.sym} 4920 -210 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 4920 -240 0 1 {name=l160 lab=vss}
T {} 4980 -260 0 0 0.2 0.2 {}
T {stage 5} 5600 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -600 0 0 {name=MPW5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -630 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 5580 -600 0 0 {name=l162 lab=s4}
C {lab_pin.sym} 5620 -570 0 1 {name=l163 lab=q5}
C {lab_pin.sym} 5620 -600 0 1 {name=l164 lab=vdd}
T {} 5680 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -480 0 0 {name=MPS5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -510 0 1 {name=l165 lab=q5}
C {lab_pin.sym} 5580 -480 0 0 {name=l166 lab=bp}
C {lab_pin.sym} 5620 -450 0 1 {name=l167 lab=x5}
C {lab_pin.sym} 5620 -480 0 1 {name=l168 lab=vdd}
T {} 5680 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -360 0 0 {name=MNK5 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -390 0 1 {name=l169 lab=x5}
C {lab_pin.sym} 5580 -360 0 0 {name=l170 lab=bn}
C {lab_pin.sym} 5620 -330 0 1 {name=l171 lab=m5}
C {lab_pin.sym} 5620 -360 0 1 {name=l172 lab=vss}
T {} 5680 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -240 0 0 {name=MNS5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 1 {name=l173 lab=m5}
C {lab_pin.sym} 5580 -240 0 0 {name=l174 lab=bn}
C {lab_pin.sym} 5620 -210 0 1 {name=l175 lab=r5}
C {lab_pin.sym} 5620 -240 0 1 {name=l176 lab=vss}
T {} 5680 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -120 0 0 {name=MNW5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -150 0 1 {name=l177 lab=r5}
C {lab_pin.sym} 5580 -120 0 0 {name=l178 lab=s4}
C {lab_pin.sym} 5620 -90 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 5620 -120 0 1 {name=l180 lab=vss}
T {} 5680 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MF5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 5580 0 0 0 {name=l182 lab=en}
C {lab_pin.sym} 5620 30 0 1 {name=l183 lab=x5}
C {lab_pin.sym} 5620 0 0 1 {name=l184 lab=vdd}
T {} 5680 -20 0 0 0.2 0.2 {}
T {sharpener 5} 6300 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -600 0 0 {name=MAP5 l=1u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -630 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 6280 -600 0 0 {name=l186 lab=x5}
C {lab_pin.sym} 6320 -570 0 1 {name=l187 lab=y5}
C {lab_pin.sym} 6320 -600 0 1 {name=l188 lab=vdd}
T {} 6380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -480 0 0 {name=MAN5 l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -510 0 1 {name=l189 lab=y5}
C {lab_pin.sym} 6280 -480 0 0 {name=l190 lab=x5}
C {lab_pin.sym} 6320 -450 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 6320 -480 0 1 {name=l192 lab=vss}
T {} 6380 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -360 0 0 {name=MBP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -390 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 6280 -360 0 0 {name=l194 lab=y5}
C {lab_pin.sym} 6320 -330 0 1 {name=l195 lab=s5}
C {lab_pin.sym} 6320 -360 0 1 {name=l196 lab=vdd}
T {} 6380 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -240 0 0 {name=MBN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -270 0 1 {name=l197 lab=s5}
C {lab_pin.sym} 6280 -240 0 0 {name=l198 lab=y5}
C {lab_pin.sym} 6320 -210 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 6320 -240 0 1 {name=l200 lab=vss}
T {} 6380 -260 0 0 0.2 0.2 {}
T {Schmitt output buffer} 7000 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -600 0 0 {name=MSP1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -630 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 6980 -600 0 0 {name=l202 lab=x5}
C {lab_pin.sym} 7020 -570 0 1 {name=l203 lab=sp}
C {lab_pin.sym} 7020 -600 0 1 {name=l204 lab=vdd}
T {long, the input is the slow stage node} 7080 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -480 0 0 {name=MSP2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -510 0 1 {name=l205 lab=sp}
C {lab_pin.sym} 6980 -480 0 0 {name=l206 lab=x5}
C {lab_pin.sym} 7020 -450 0 1 {name=l207 lab=so}
C {lab_pin.sym} 7020 -480 0 1 {name=l208 lab=vdd}
T {} 7080 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -360 0 0 {name=MSN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -390 0 1 {name=l209 lab=so}
C {lab_pin.sym} 6980 -360 0 0 {name=l210 lab=x5}
C {lab_pin.sym} 7020 -330 0 1 {name=l211 lab=sn}
C {lab_pin.sym} 7020 -360 0 1 {name=l212 lab=vss}
T {} 7080 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -240 0 0 {name=MSN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -270 0 1 {name=l213 lab=sn}
C {lab_pin.sym} 6980 -240 0 0 {name=l214 lab=x5}
C {lab_pin.sym} 7020 -210 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 7020 -240 0 1 {name=l216 lab=vss}
T {} 7080 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -120 0 0 {name=MSPF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -150 0 1 {name=l217 lab=sp}
C {lab_pin.sym} 6980 -120 0 0 {name=l218 lab=so}
C {lab_pin.sym} 7020 -90 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 7020 -120 0 1 {name=l220 lab=vdd}
T {hysteresis feedback} 7080 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 0 0 0 {name=MSNF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 6980 0 0 0 {name=l222 lab=so}
C {lab_pin.sym} 7020 30 0 1 {name=l223 lab=sn}
C {lab_pin.sym} 7020 0 0 1 {name=l224 lab=vss}
T {hysteresis feedback} 7080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 120 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 90 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 6980 120 0 0 {name=l226 lab=so}
C {lab_pin.sym} 7020 150 0 1 {name=l227 lab=ob}
C {lab_pin.sym} 7020 120 0 1 {name=l228 lab=vdd}
T {} 7080 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 240 0 0 {name=MON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 210 0 1 {name=l229 lab=ob}
C {lab_pin.sym} 6980 240 0 0 {name=l230 lab=so}
C {lab_pin.sym} 7020 270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 7020 240 0 1 {name=l232 lab=vss}
T {} 7080 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 360 0 0 {name=MOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 330 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 6980 360 0 0 {name=l234 lab=ob}
C {lab_pin.sym} 7020 390 0 1 {name=l235 lab=out}
C {lab_pin.sym} 7020 360 0 1 {name=l236 lab=vdd}
T {drives one buf_1 input and 10 fF of wire} 7080 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 480 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 450 0 1 {name=l237 lab=out}
C {lab_pin.sym} 6980 480 0 0 {name=l238 lab=ob}
C {lab_pin.sym} 7020 510 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 7020 480 0 1 {name=l240 lab=vss}
T {} 7080 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 600 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 570 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 6980 600 0 0 {name=l242 lab=en}
C {lab_pin.sym} 7020 630 0 1 {name=l243 lab=enb}
C {lab_pin.sym} 7020 600 0 1 {name=l244 lab=vdd}
T {minimum inverter} 7080 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 720 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 690 0 1 {name=l245 lab=enb}
C {lab_pin.sym} 6980 720 0 0 {name=l246 lab=en}
C {lab_pin.sym} 7020 750 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 7020 720 0 1 {name=l248 lab=vss}
T {} 7080 700 0 0 0.2 0.2 {}
T {stage loads} 0 960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CL1 model=cap_cmim w=4.8e-6 l=4.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l249 lab=x1}
C {lab_pin.sym} 0 1070 0 1 {name=l250 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 1040 0 0 {name=CL2 model=cap_cmim w=4.8e-6 l=4.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 120 1010 0 1 {name=l251 lab=x2}
C {lab_pin.sym} 120 1070 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 1040 0 0 {name=CL3 model=cap_cmim w=4.8e-6 l=4.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 240 1010 0 1 {name=l253 lab=x3}
C {lab_pin.sym} 240 1070 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1040 0 0 {name=CL4 model=cap_cmim w=4.8e-6 l=4.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 360 1010 0 1 {name=l255 lab=x4}
C {lab_pin.sym} 360 1070 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1040 0 0 {name=CL5 model=cap_cmim w=4.8e-6 l=4.8e-6 spiceprefix=X m=1}
C {lab_pin.sym} 480 1010 0 1 {name=l257 lab=x5}
C {lab_pin.sym} 480 1070 0 1 {name=l258 lab=vss}
T {About 35 fF each. With the devices on the node a stage sees about 48 fF.} 0 1100 0 0 0.2 0.2 {}
T {wire loads} 0 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1340 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1310 0 1 {name=l259 lab=x1}
C {lab_pin.sym} 0 1370 0 1 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1340 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 120 1310 0 1 {name=l261 lab=x2}
C {lab_pin.sym} 120 1370 0 1 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1340 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1310 0 1 {name=l263 lab=x3}
C {lab_pin.sym} 240 1370 0 1 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1340 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 1310 0 1 {name=l265 lab=x4}
C {lab_pin.sym} 360 1370 0 1 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1340 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 1310 0 1 {name=l267 lab=x5}
C {lab_pin.sym} 480 1370 0 1 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1340 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1310 0 1 {name=l269 lab=s1}
C {lab_pin.sym} 600 1370 0 1 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1340 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 1310 0 1 {name=l271 lab=s2}
C {lab_pin.sym} 720 1370 0 1 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1340 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 1310 0 1 {name=l273 lab=s3}
C {lab_pin.sym} 840 1370 0 1 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1340 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1310 0 1 {name=l275 lab=s4}
C {lab_pin.sym} 960 1370 0 1 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1340 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 1310 0 1 {name=l277 lab=s5}
C {lab_pin.sym} 1080 1370 0 1 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1340 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1310 0 1 {name=l279 lab=so}
C {lab_pin.sym} 1200 1370 0 1 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1340 0 0 {name=CW12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1320 1310 0 1 {name=l281 lab=sp}
C {lab_pin.sym} 1320 1370 0 1 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1340 0 0 {name=CW13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1440 1310 0 1 {name=l283 lab=sn}
C {lab_pin.sym} 1440 1370 0 1 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1340 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 1310 0 1 {name=l285 lab=ob}
C {lab_pin.sym} 1560 1370 0 1 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1340 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1310 0 1 {name=l287 lab=out}
C {lab_pin.sym} 1680 1370 0 1 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1340 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1310 0 1 {name=l289 lab=enb}
C {lab_pin.sym} 1800 1370 0 1 {name=l290 lab=vss}
