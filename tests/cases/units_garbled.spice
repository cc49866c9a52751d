* pair, extracted by Magic
.subckt pair vdd vss g d1 d2
X0 d1 g s vss sg13_lv_nmos ad=6.8p pd=forty as=6.8p ps=40u w=20u l=1u
.ends pair
