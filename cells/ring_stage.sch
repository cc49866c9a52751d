v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Ring stage: self-cascoded current-starved inverter} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=in}
C {opin.sym} -400 -330 0 0 {name=p6 lab=x}
T {current path, vdd to vss} -40 -420 0 0 0.3 0.3 {}
N 20 -380 20 -330 {lab=vdd}
C {lab_pin.sym} 20 -380 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vdd}
T {source, a copy of ring_bias's MPD, long for matching} 80 -320 0 0 0.2 0.2 {}
N 20 -270 20 -230 {lab=p}
C {lab_pin.sym} 20 -270 0 1 {name=l36 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPK l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
T {self cascode, W/L 8 times MPS, holds MPS at a small Vsd while x moves} 80 -220 0 0 0.2 0.2 {}
N -20 -300 -60 -300 {lab=bp}
N -60 -300 -60 -200 {lab=bp}
N -60 -200 -20 -200 {lab=bp}
C {lab_pin.sym} -60 -300 0 0 {name=l4 lab=bp}
N 20 -170 20 -130 {lab=q}
C {lab_pin.sym} 20 -170 0 1 {name=l37 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=vdd}
T {switch next to x, driven by the previous stage's node} 80 -120 0 0 0.2 0.2 {}
N 20 -70 20 -40 {lab=x}
N 20 -40 20 -10 {lab=x}
N 20 -40 60 -40 {lab=x}
C {lab_pin.sym} 60 -40 0 1 {name=l38 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=vss}
T {switch next to x} 80 0 0 0 0.2 0.2 {}
N -20 -100 -100 -100 {lab=in}
N -100 -100 -100 -40 {lab=in}
N -100 -40 -100 20 {lab=in}
N -100 20 -20 20 {lab=in}
C {lab_pin.sym} -100 -40 0 0 {name=l7 lab=in}
N 20 50 20 90 {lab=m}
C {lab_pin.sym} 20 50 0 1 {name=l39 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNK l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {self cascode, W/L 16 times MNS} 80 100 0 0 0.2 0.2 {}
N 20 150 20 190 {lab=n}
C {lab_pin.sym} 20 150 0 1 {name=l40 lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=vss}
T {source, a copy of ring_bias's MND, long for matching} 80 200 0 0 0.2 0.2 {}
N -20 120 -60 120 {lab=bn}
N -60 120 -60 220 {lab=bn}
N -60 220 -20 220 {lab=bn}
C {lab_pin.sym} -60 220 0 0 {name=l10 lab=bn}
N 20 250 20 300 {lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=vss}
T {wire loads} -400 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 480 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 450 0 1 {name=l22 lab=x}
C {lab_pin.sym} -400 510 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -280 480 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -280 450 0 1 {name=l24 lab=p}
C {lab_pin.sym} -280 510 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -160 480 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -160 450 0 1 {name=l26 lab=q}
C {lab_pin.sym} -160 510 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 480 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -40 450 0 1 {name=l28 lab=m}
C {lab_pin.sym} -40 510 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 480 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 80 450 0 1 {name=l30 lab=n}
C {lab_pin.sym} 80 510 0 1 {name=l31 lab=vss}
