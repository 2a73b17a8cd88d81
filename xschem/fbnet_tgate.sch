v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SETTLE GATE} -320 -220 0 0 0.4 0.4 {}
T {NMOS at L = 1 um, where the kit's threshold is near 0.2 V.
Narrow devices keep the off-state overlap tunnelling
into xp and xn under 1 pA.} -320 -180 0 0 0.25 0.25 {}
N 20 -50 20 -30 {lab=a}
N 20 30 20 50 {lab=b}
N 260 -50 260 -30 {lab=a}
N 260 30 260 50 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=n
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=p
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=b}
N 20 0 80 0 {lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 260 -50 0 1 {name=l5 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 260 50 0 1 {name=l7 lab=b}
N 260 0 320 0 {lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {iopin.sym} -300 -40 0 1 {name=p1 lab=a}
C {iopin.sym} -300 -10 0 1 {name=p2 lab=b}
C {ipin.sym} -300 20 0 0 {name=p3 lab=on}
C {ipin.sym} -300 50 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 80 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 110 0 1 {name=p6 lab=vss}
