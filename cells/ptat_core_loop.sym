v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -60 0 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {en} -55 -37 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=in}
L 4 60 -30 80 -30 {}
T {bp} 25 -37 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bp dir=out}
L 4 60 -10 80 -10 {}
T {bpc} 25 -17 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bpc dir=out}
L 4 60 10 80 10 {}
T {iout} 25 3 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=iout dir=out}
L 4 60 30 80 30 {}
T {y4} 25 23 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=y4 dir=inout}
L 4 -80 -10 -60 -10 {}
T {ma} -55 -17 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ma dir=in}
L 4 -80 10 -60 10 {}
T {mu} -55 3 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=mu dir=in}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
