v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname noisy=@noisy"
template="name=x1 noisy=0"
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
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sigp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sign dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=settle dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vrefsrc dir=in}
T {sigp} -75 -66 0 0 0.2 0.2 {}
T {sign} -75 -46 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
T {settle} -75 34 0 0 0.2 0.2 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
T {vrefsrc} -75 -6 0 0 0.2 0.2 {}
T {ground at node 0} -60 60 0 0 0.15 0.15 {}
T {@symname} -80 -96 0 0 0.2 0.2 {}
T {@name noisy=@noisy} -80 84 0 0 0.2 0.2 {}
