v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -50 0 -70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {bp} -55 -27 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bp dir=in}
L 4 -80 0 -60 0 {}
T {bn} -55 -7 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bn dir=in}
L 4 -80 20 -60 20 {}
T {in} -55 13 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in dir=in}
L 4 60 -20 80 -20 {}
T {x} 25 -27 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=x dir=out}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 65 -50 0 0 0.2 0.2 {}
