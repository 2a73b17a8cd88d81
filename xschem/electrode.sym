v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname noisy=@noisy"
template="name=x1 noisy=0"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=site dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=pin dir=inout}
T {site} -55 -6 0 0 0.2 0.2 {}
T {pin} 55 -6 0 1 0.2 0.2 {}
T {@symname} -60 -46 0 0 0.2 0.2 {}
T {@name noisy=@noisy} -60 34 0 0 0.2 0.2 {}
