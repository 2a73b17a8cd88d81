v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname vsupply=@vsupply"
template="name=x1 vsupply=1.14"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=settle dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -75 -66 0 0 0.2 0.2 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
T {vref} -75 -6 0 0 0.2 0.2 {}
T {ibias} -75 14 0 0 0.2 0.2 {}
T {settle} -75 54 0 0 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vss} -10 64 0 0 0.2 0.2 {}
T {@symname} -80 -96 0 0 0.2 0.2 {}
T {@name} -80 84 0 0 0.2 0.2 {}
