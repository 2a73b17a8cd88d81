v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=xp dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=xn dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=settle dir=in}
B 5 97.5 17.5 102.5 22.5 {name=early dir=out}
B 5 97.5 37.5 102.5 42.5 {name=earlyb dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vprp dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=ipr dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=idly dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -75 -106 0 0 0.2 0.2 {}
T {inn} -75 -86 0 0 0.2 0.2 {}
T {xp} 75 -106 0 1 0.2 0.2 {}
T {xn} 75 -86 0 1 0.2 0.2 {}
T {outp} -75 -46 0 0 0.2 0.2 {}
T {outn} -75 -26 0 0 0.2 0.2 {}
T {vref} -75 14 0 0 0.2 0.2 {}
T {settle} -75 34 0 0 0.2 0.2 {}
T {early} 75 14 0 1 0.2 0.2 {}
T {earlyb} 75 34 0 1 0.2 0.2 {}
T {vprp} 75 74 0 1 0.2 0.2 {}
T {ipr} -75 74 0 0 0.2 0.2 {}
T {idly} -75 94 0 0 0.2 0.2 {}
T {vdd} -10 -116 0 0 0.2 0.2 {}
T {vss} -10 104 0 0 0.2 0.2 {}
T {@symname} -80 -136 0 0 0.2 0.2 {}
T {@name} -80 124 0 0 0.2 0.2 {}
