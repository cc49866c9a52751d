v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -40 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {en} -55 -17 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {iin} -55 3 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=iin dir=in}
L 4 60 -10 80 -10 {}
T {bp} 25 -17 0 0 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bp dir=out}
L 4 60 10 80 10 {}
T {bn} 25 3 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=bn dir=out}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
