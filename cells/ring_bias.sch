v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Ring bias: replica NMOS diode for iin and a replica PMOS diode} 0 -760 0 0 0.4 0.4 {}
T {Written by ring_bias.tcl, do not edit} 0 -720 0 0 0.2 0.2 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=iin}
C {opin.sym} -400 -560 0 0 {name=p5 lab=bp}
C {opin.sym} -400 -530 0 0 {name=p6 lab=bn}
T {NMOS diode and copy} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNDW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=iin}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {replica of the ring's NMOS switch, also the enable} 80 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MNDK l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=nd}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=nd}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=md}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vss}
T {self cascode as in ring5, the gates tie below the switch} 80 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=md}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=nd}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=vss}
T {as the ring's MNS} 80 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNCW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=bpd}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=nc}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=vss}
T {replica switch} 80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNCK l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=nc}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=mc}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vss}
T {copy for the PMOS diode} 80 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=mc}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {} 80 -20 0 0 0.2 0.2 {}
T {PMOS diode} 700 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -600 0 0 {name=l26 lab=bpd}
C {lab_pin.sym} 720 -570 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 720 -600 0 1 {name=l28 lab=vdd}
T {as the ring's MPS} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MPDK l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l29 lab=pd}
C {lab_pin.sym} 680 -480 0 0 {name=l30 lab=bpd}
C {lab_pin.sym} 720 -450 0 1 {name=l31 lab=qd}
C {lab_pin.sym} 720 -480 0 1 {name=l32 lab=vdd}
T {self cascode as in ring5} 780 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=MPDW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l33 lab=qd}
C {lab_pin.sym} 680 -360 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 720 -330 0 1 {name=l35 lab=bpd}
C {lab_pin.sym} 720 -360 0 1 {name=l36 lab=vdd}
T {replica of the ring's PMOS switch, also the enable} 780 -380 0 0 0.2 0.2 {}
T {enable} 1400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MOFFN1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l37 lab=bn}
C {lab_pin.sym} 1380 -600 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1420 -570 0 1 {name=l39 lab=offn}
C {lab_pin.sym} 1420 -600 0 1 {name=l40 lab=vss}
T {bn to vss when off, two long devices in series for a small leakage hot} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MOFFN2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l41 lab=offn}
C {lab_pin.sym} 1380 -480 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1420 -450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 -480 0 1 {name=l44 lab=vss}
T {} 1480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MOFFP1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l45 lab=offp}
C {lab_pin.sym} 1380 -360 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1420 -330 0 1 {name=l47 lab=bp}
C {lab_pin.sym} 1420 -360 0 1 {name=l48 lab=vdd}
T {bp to vdd when off, stacked as MOFFN} 1480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MOFFP2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 -240 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1420 -210 0 1 {name=l51 lab=offp}
C {lab_pin.sym} 1420 -240 0 1 {name=l52 lab=vdd}
T {} 1480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 -120 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1420 -90 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 1420 -120 0 1 {name=l56 lab=vdd}
T {minimum inverter} 1480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=vss}
T {} 1480 -20 0 0 0.2 0.2 {}
T {filters and decoupling} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RFN w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l61 lab=nd}
C {lab_pin.sym} 0 630 0 1 {name=l62 lab=bn}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=RFP w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 570 0 1 {name=l63 lab=bpd}
C {lab_pin.sym} 120 630 0 1 {name=l64 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CBN model=cap_cmim w=24e-6 l=24e-6 spiceprefix=X m=1}
C {lab_pin.sym} 240 570 0 1 {name=l65 lab=bn}
C {lab_pin.sym} 240 630 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 600 0 0 {name=CBP model=cap_cmim w=24e-6 l=24e-6 spiceprefix=X m=1}
C {lab_pin.sym} 360 570 0 1 {name=l67 lab=bp}
C {lab_pin.sym} 360 630 0 1 {name=l68 lab=vdd}
T {RFN and RFP are 100 kOhm each. CBN holds bn against the stages' kicks, CBP goes to vdd so that bp follows the supply.} 0 660 0 0 0.2 0.2 {}
T {wire loads} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l69 lab=iin}
C {lab_pin.sym} 0 930 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l71 lab=bn}
C {lab_pin.sym} 120 930 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 240 870 0 1 {name=l73 lab=bp}
C {lab_pin.sym} 240 930 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 900 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 870 0 1 {name=l75 lab=enb}
C {lab_pin.sym} 360 930 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 900 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l77 lab=nd}
C {lab_pin.sym} 480 930 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l79 lab=bpd}
C {lab_pin.sym} 600 930 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 900 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l81 lab=md}
C {lab_pin.sym} 720 930 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 900 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 870 0 1 {name=l83 lab=mc}
C {lab_pin.sym} 840 930 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 900 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 870 0 1 {name=l85 lab=qd}
C {lab_pin.sym} 960 930 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 900 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 870 0 1 {name=l87 lab=pd}
C {lab_pin.sym} 1080 930 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l89 lab=nc}
C {lab_pin.sym} 1200 930 0 1 {name=l90 lab=vss}
