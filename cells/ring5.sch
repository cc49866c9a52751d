v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Five-stage self-cascoded current-starved ring} 0 -760 0 0 0.4 0.4 {}
T {Written by ring5.tcl, do not edit} 0 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=bp}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=bn}
C {opin.sym} -400 -530 0 0 {name=p6 lab=out}
T {stage 1} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPS1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {PMOS source, copy of ring_bias's MPD, long for matching} 80 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPK1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=p1}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=q1}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdd}
T {self cascode, W/L 8 times MPS, holds MPS at a small Vsd} 80 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=q1}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=x5}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=vdd}
T {switch next to the node} 80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=x1}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=x5}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=m1}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vss}
T {switch next to the node} 80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNK1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=m1}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vss}
T {self cascode, W/L 16 times MNS} 80 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {NMOS source, copy of ring_bias's MND} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MH1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l25 lab=x1}
C {lab_pin.sym} -20 120 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 20 150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l28 lab=vss}
T {holds the node while en is low, long for low leakage hot} 80 100 0 0 0.2 0.2 {}
T {stage 2} 700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MPS2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 -600 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 720 -570 0 1 {name=l31 lab=p2}
C {lab_pin.sym} 720 -600 0 1 {name=l32 lab=vdd}
T {} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MPK2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l33 lab=p2}
C {lab_pin.sym} 680 -480 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 720 -450 0 1 {name=l35 lab=q2}
C {lab_pin.sym} 720 -480 0 1 {name=l36 lab=vdd}
T {} 780 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l37 lab=q2}
C {lab_pin.sym} 680 -360 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 720 -330 0 1 {name=l39 lab=x2}
C {lab_pin.sym} 720 -360 0 1 {name=l40 lab=vdd}
T {} 780 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MNW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 680 -240 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 720 -210 0 1 {name=l43 lab=m2}
C {lab_pin.sym} 720 -240 0 1 {name=l44 lab=vss}
T {} 780 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MNK2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l45 lab=m2}
C {lab_pin.sym} 680 -120 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 720 -90 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 720 -120 0 1 {name=l48 lab=vss}
T {} 780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=bn}
C {lab_pin.sym} 720 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l52 lab=vss}
T {} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MH2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l54 lab=en}
C {lab_pin.sym} 720 150 0 1 {name=l55 lab=x2}
C {lab_pin.sym} 720 120 0 1 {name=l56 lab=vdd}
T {} 780 100 0 0 0.2 0.2 {}
T {stage 3} 1400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MPS3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l58 lab=bp}
C {lab_pin.sym} 1420 -570 0 1 {name=l59 lab=p3}
C {lab_pin.sym} 1420 -600 0 1 {name=l60 lab=vdd}
T {} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=MPK3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l61 lab=p3}
C {lab_pin.sym} 1380 -480 0 0 {name=l62 lab=bp}
C {lab_pin.sym} 1420 -450 0 1 {name=l63 lab=q3}
C {lab_pin.sym} 1420 -480 0 1 {name=l64 lab=vdd}
T {} 1480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MPW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l65 lab=q3}
C {lab_pin.sym} 1380 -360 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 1420 -330 0 1 {name=l67 lab=x3}
C {lab_pin.sym} 1420 -360 0 1 {name=l68 lab=vdd}
T {} 1480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -240 0 0 {name=MNW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l69 lab=x3}
C {lab_pin.sym} 1380 -240 0 0 {name=l70 lab=x2}
C {lab_pin.sym} 1420 -210 0 1 {name=l71 lab=m3}
C {lab_pin.sym} 1420 -240 0 1 {name=l72 lab=vss}
T {} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MNK3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l73 lab=m3}
C {lab_pin.sym} 1380 -120 0 0 {name=l74 lab=bn}
C {lab_pin.sym} 1420 -90 0 1 {name=l75 lab=n3}
C {lab_pin.sym} 1420 -120 0 1 {name=l76 lab=vss}
T {} 1480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNS3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l77 lab=n3}
C {lab_pin.sym} 1380 0 0 0 {name=l78 lab=bn}
C {lab_pin.sym} 1420 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l80 lab=vss}
T {} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MH3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l81 lab=x3}
C {lab_pin.sym} 1380 120 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1420 150 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1420 120 0 1 {name=l84 lab=vss}
T {} 1480 100 0 0 0.2 0.2 {}
T {stage 4} 2100 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MPS4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l86 lab=bp}
C {lab_pin.sym} 2120 -570 0 1 {name=l87 lab=p4}
C {lab_pin.sym} 2120 -600 0 1 {name=l88 lab=vdd}
T {} 2180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -480 0 0 {name=MPK4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l89 lab=p4}
C {lab_pin.sym} 2080 -480 0 0 {name=l90 lab=bp}
C {lab_pin.sym} 2120 -450 0 1 {name=l91 lab=q4}
C {lab_pin.sym} 2120 -480 0 1 {name=l92 lab=vdd}
T {} 2180 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MPW4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l93 lab=q4}
C {lab_pin.sym} 2080 -360 0 0 {name=l94 lab=x3}
C {lab_pin.sym} 2120 -330 0 1 {name=l95 lab=x4}
C {lab_pin.sym} 2120 -360 0 1 {name=l96 lab=vdd}
T {} 2180 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -240 0 0 {name=MNW4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l97 lab=x4}
C {lab_pin.sym} 2080 -240 0 0 {name=l98 lab=x3}
C {lab_pin.sym} 2120 -210 0 1 {name=l99 lab=m4}
C {lab_pin.sym} 2120 -240 0 1 {name=l100 lab=vss}
T {} 2180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=MNK4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l101 lab=m4}
C {lab_pin.sym} 2080 -120 0 0 {name=l102 lab=bn}
C {lab_pin.sym} 2120 -90 0 1 {name=l103 lab=n4}
C {lab_pin.sym} 2120 -120 0 1 {name=l104 lab=vss}
T {} 2180 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNS4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l105 lab=n4}
C {lab_pin.sym} 2080 0 0 0 {name=l106 lab=bn}
C {lab_pin.sym} 2120 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l108 lab=vss}
T {} 2180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MH4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2080 120 0 0 {name=l110 lab=en}
C {lab_pin.sym} 2120 150 0 1 {name=l111 lab=x4}
C {lab_pin.sym} 2120 120 0 1 {name=l112 lab=vdd}
T {} 2180 100 0 0 0.2 0.2 {}
T {stage 5} 2800 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=MPS5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2780 -600 0 0 {name=l114 lab=bp}
C {lab_pin.sym} 2820 -570 0 1 {name=l115 lab=p5}
C {lab_pin.sym} 2820 -600 0 1 {name=l116 lab=vdd}
T {} 2880 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=MPK5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l117 lab=p5}
C {lab_pin.sym} 2780 -480 0 0 {name=l118 lab=bp}
C {lab_pin.sym} 2820 -450 0 1 {name=l119 lab=q5}
C {lab_pin.sym} 2820 -480 0 1 {name=l120 lab=vdd}
T {} 2880 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -360 0 0 {name=MPW5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 1 {name=l121 lab=q5}
C {lab_pin.sym} 2780 -360 0 0 {name=l122 lab=x4}
C {lab_pin.sym} 2820 -330 0 1 {name=l123 lab=x5}
C {lab_pin.sym} 2820 -360 0 1 {name=l124 lab=vdd}
T {} 2880 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -240 0 0 {name=MNW5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l125 lab=x5}
C {lab_pin.sym} 2780 -240 0 0 {name=l126 lab=x4}
C {lab_pin.sym} 2820 -210 0 1 {name=l127 lab=m5}
C {lab_pin.sym} 2820 -240 0 1 {name=l128 lab=vss}
T {} 2880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MNK5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l129 lab=m5}
C {lab_pin.sym} 2780 -120 0 0 {name=l130 lab=bn}
C {lab_pin.sym} 2820 -90 0 1 {name=l131 lab=n5}
C {lab_pin.sym} 2820 -120 0 1 {name=l132 lab=vss}
T {} 2880 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNS5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l133 lab=n5}
C {lab_pin.sym} 2780 0 0 0 {name=l134 lab=bn}
C {lab_pin.sym} 2820 30 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l136 lab=vss}
T {} 2880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MH5 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l137 lab=x5}
C {lab_pin.sym} 2780 120 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 2820 150 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2820 120 0 1 {name=l140 lab=vss}
T {} 2880 100 0 0 0.2 0.2 {}
T {output and enable} 3500 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MOP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3480 -600 0 0 {name=l142 lab=x5}
C {lab_pin.sym} 3520 -570 0 1 {name=l143 lab=ob}
C {lab_pin.sym} 3520 -600 0 1 {name=l144 lab=vdd}
T {sees the slow ramp of x5, long for a small crowbar current} 3580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -480 0 0 {name=MON1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -510 0 1 {name=l145 lab=ob}
C {lab_pin.sym} 3480 -480 0 0 {name=l146 lab=x5}
C {lab_pin.sym} 3520 -450 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3520 -480 0 1 {name=l148 lab=vss}
T {} 3580 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -360 0 0 {name=MOP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -390 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 3480 -360 0 0 {name=l150 lab=ob}
C {lab_pin.sym} 3520 -330 0 1 {name=l151 lab=out}
C {lab_pin.sym} 3520 -360 0 1 {name=l152 lab=vdd}
T {drives one inv_1 input and 10 fF of wire} 3580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -240 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 1 {name=l153 lab=out}
C {lab_pin.sym} 3480 -240 0 0 {name=l154 lab=ob}
C {lab_pin.sym} 3520 -210 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3520 -240 0 1 {name=l156 lab=vss}
T {} 3580 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -120 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -150 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3480 -120 0 0 {name=l158 lab=en}
C {lab_pin.sym} 3520 -90 0 1 {name=l159 lab=enb}
C {lab_pin.sym} 3520 -120 0 1 {name=l160 lab=vdd}
T {minimum inverter} 3580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l161 lab=enb}
C {lab_pin.sym} 3480 0 0 0 {name=l162 lab=en}
C {lab_pin.sym} 3520 30 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l164 lab=vss}
T {} 3580 -20 0 0 0.2 0.2 {}
T {stage loads} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CL1 model=cap_cmim w=5.1e-6 l=5.1e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 1 {name=l165 lab=x1}
C {lab_pin.sym} 0 630 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 600 0 0 {name=CL2 model=cap_cmim w=5.1e-6 l=5.1e-6 spiceprefix=X m=1}
C {lab_pin.sym} 120 570 0 1 {name=l167 lab=x2}
C {lab_pin.sym} 120 630 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CL3 model=cap_cmim w=5.1e-6 l=5.1e-6 spiceprefix=X m=1}
C {lab_pin.sym} 240 570 0 1 {name=l169 lab=x3}
C {lab_pin.sym} 240 630 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=CL4 model=cap_cmim w=5.1e-6 l=5.1e-6 spiceprefix=X m=1}
C {lab_pin.sym} 360 570 0 1 {name=l171 lab=x4}
C {lab_pin.sym} 360 630 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=CL5 model=cap_cmim w=5.1e-6 l=5.1e-6 spiceprefix=X m=1}
C {lab_pin.sym} 480 570 0 1 {name=l173 lab=x5}
C {lab_pin.sym} 480 630 0 1 {name=l174 lab=vss}
T {About 40 fF each. With the devices on the node a stage sees about 53 fF, which centres the reference ring between its limits, from 0.84 MHz at ff 1.32 V 125 C with wcs passives to 2.38 MHz at ss 1.08 V -40 C with bcs passives.} 0 660 0 0 0.2 0.2 {}
T {wire loads} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l175 lab=x1}
C {lab_pin.sym} 0 930 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 900 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l177 lab=x2}
C {lab_pin.sym} 120 930 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 900 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 870 0 1 {name=l179 lab=x3}
C {lab_pin.sym} 240 930 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 900 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 870 0 1 {name=l181 lab=x4}
C {lab_pin.sym} 360 930 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 900 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l183 lab=x5}
C {lab_pin.sym} 480 930 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l185 lab=ob}
C {lab_pin.sym} 600 930 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 900 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l187 lab=out}
C {lab_pin.sym} 720 930 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 900 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 870 0 1 {name=l189 lab=enb}
C {lab_pin.sym} 840 930 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 900 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 870 0 1 {name=l191 lab=p1}
C {lab_pin.sym} 960 930 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 900 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 870 0 1 {name=l193 lab=q1}
C {lab_pin.sym} 1080 930 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l195 lab=m1}
C {lab_pin.sym} 1200 930 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 900 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l197 lab=n1}
C {lab_pin.sym} 1320 930 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 900 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 870 0 1 {name=l199 lab=p2}
C {lab_pin.sym} 1440 930 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 900 0 0 {name=CW14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 870 0 1 {name=l201 lab=q2}
C {lab_pin.sym} 1560 930 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 900 0 0 {name=CW15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=l203 lab=m2}
C {lab_pin.sym} 1680 930 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 900 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l205 lab=n2}
C {lab_pin.sym} 1800 930 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 900 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 870 0 1 {name=l207 lab=p3}
C {lab_pin.sym} 1920 930 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 900 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2040 870 0 1 {name=l209 lab=q3}
C {lab_pin.sym} 2040 930 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 900 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2160 870 0 1 {name=l211 lab=m3}
C {lab_pin.sym} 2160 930 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 900 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2280 870 0 1 {name=l213 lab=n3}
C {lab_pin.sym} 2280 930 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 900 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l215 lab=p4}
C {lab_pin.sym} 2400 930 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 900 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l217 lab=q4}
C {lab_pin.sym} 2520 930 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2640 900 0 0 {name=CW23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2640 870 0 1 {name=l219 lab=m4}
C {lab_pin.sym} 2640 930 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 900 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2760 870 0 1 {name=l221 lab=n4}
C {lab_pin.sym} 2760 930 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 900 0 0 {name=CW25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2880 870 0 1 {name=l223 lab=p5}
C {lab_pin.sym} 2880 930 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 900 0 0 {name=CW26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 870 0 1 {name=l225 lab=q5}
C {lab_pin.sym} 3000 930 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 900 0 0 {name=CW27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3120 870 0 1 {name=l227 lab=m5}
C {lab_pin.sym} 3120 930 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 900 0 0 {name=CW28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3240 870 0 1 {name=l229 lab=n5}
C {lab_pin.sym} 3240 930 0 1 {name=l230 lab=vss}
