v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=b dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vprp dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {a} -55 -26 0 0 0.2 0.2 {}
T {b} 55 -26 0 1 0.2 0.2 {}
T {vprp} -55 14 0 0 0.2 0.2 {}
T {vdd} -10 -36 0 0 0.2 0.2 {}
T {vss} -10 24 0 0 0.2 0.2 {}
T {@symname} -60 -56 0 0 0.2 0.2 {}
T {@name} -60 44 0 0 0.2 0.2 {}
