* pair, extracted by Magic
.subckt pair vdd vss g d1 d2
X0 d1 g s vss sg13_lv_nmos ad=6.8p pd=40u as=6.8p ps=40u w=20u l=1u pre_layout=0
X1 d1 g s vss sg13_lv_nmos ad=6.8p pd=40u as=0.2p ps=20u w=20u l=1u pre_layout=0
X2 d2 g s vss sg13_lv_nmos ad=6.8p pd=40u as=6.8p ps=40u w=20u l=1u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=6.8p pd=40u as=310p ps=2m w=20u l=1u pre_layout=0
X4 d1 g s vss sg13_lv_nmos ad=6.8p pd=40u as=6.8p ps=40u w=10u l=1u pre_layout=0
X5 s rb vss rppd l=68u w=0.5u
X6 vss vss vss rppd l=68u w=0.5u
Cw0 d1 g 1.5e-15
.ends pair
