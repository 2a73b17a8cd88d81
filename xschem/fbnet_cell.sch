v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSEUDO-RESISTOR CELL} -420 -760 0 0 0.4 0.4 {}
T {Two mirrored halves share the middle node m as source, n-well and gate reference, so the
cell's current is Is tanh((a - b)/2UT), odd in a - b and blind to the common level of a and b.
Nothing draws DC current from m. The follower p1 lifts m to s1, the diode p2 brings it back
down to n2, and the replica p3 sets g one source-gate voltage under it, each with its n-well
on its own source. The sink under the chain mirrors p1's current, so the split holds by itself,
and near a rail both branches lose current together and the cell carries less, never more.
The sink has twice the diode's length because at fast_hot the diode's drain-source voltage
is only one or two UT and it passes less than the sink at the same gate voltage.
The NMOS mirror sets the split, and at 16 times the sense cell's area it halves the spread
of the strings' conductance.} -420 -720 0 0 0.2 0.2 {}
T {HALVES} -40 -130 0 0 0.3 0.3 {}
T {FOLLOWER, DIODE AND REPLICA} 520 -390 0 0 0.3 0.3 {}
T {WIRE LOADS} 1080 -130 0 0 0.3 0.3 {}
N 20 -50 20 -30 {lab=m}
N 20 30 20 50 {lab=a}
N 20 0 80 0 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ha
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=m}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=g}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=m}
N 280 -50 280 -30 {lab=b}
N 280 30 280 50 {lab=m}
N 280 0 340 0 {lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=hb
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -50 0 1 {name=l5 lab=b}
C {lab_pin.sym} 280 50 0 1 {name=l6 lab=m}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=g}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=m}
N 580 -310 580 -290 {lab=vdd}
N 580 -230 580 -210 {lab=s1}
N 580 -260 640 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -260 0 0 {name=src
l=8u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -210 0 1 {name=l10 lab=s1}
C {lab_pin.sym} 540 -260 0 0 {name=l11 lab=vprp}
C {lab_pin.sym} 640 -260 0 1 {name=l12 lab=vdd}
T {4 nA, two vprp fingers} 520 -194 0 0 0.2 0.2 {}
N 580 -50 580 -30 {lab=s1}
N 580 30 580 50 {lab=d1}
N 580 0 640 0 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=p1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 580 50 0 1 {name=l14 lab=d1}
C {lab_pin.sym} 540 0 0 0 {name=l15 lab=m}
C {lab_pin.sym} 640 0 0 1 {name=l16 lab=s1}
N 840 -50 840 -30 {lab=s1}
N 840 30 840 50 {lab=n2}
N 840 0 900 0 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=p2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -50 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 840 50 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 800 0 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=s1}
N 840 210 840 230 {lab=n2}
N 840 290 840 310 {lab=g}
N 840 260 900 260 {lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 260 0 0 {name=p3
l=4u
w=14.4u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 210 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 840 310 0 1 {name=l22 lab=g}
C {lab_pin.sym} 800 260 0 0 {name=l23 lab=g}
C {lab_pin.sym} 900 260 0 1 {name=l24 lab=n2}
T {24 of the halves' 0.6 x 4 um fingers} 780 326 0 0 0.2 0.2 {}
N 580 470 580 490 {lab=d1}
N 580 550 580 570 {lab=vss}
N 580 520 640 520 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=nd
l=32u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 470 0 1 {name=l25 lab=d1}
C {lab_pin.sym} 580 570 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 640 520 0 1 {name=l28 lab=vss}
N 840 470 840 490 {lab=g}
N 840 550 840 570 {lab=vss}
N 840 520 900 520 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 520 0 0 {name=snk
l=64u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 470 0 1 {name=l29 lab=g}
C {lab_pin.sym} 840 570 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 900 520 0 1 {name=l32 lab=vss}
T {mirrors p1} 780 586 0 0 0.2 0.2 {}
N 1120 -50 1120 -30 {lab=m}
N 1120 30 1120 50 {lab=vss}
C {capa.sym} 1120 0 0 0 {name=cw_m value=2f m=1}
C {lab_pin.sym} 1120 -50 0 1 {name=l33 lab=m}
C {lab_pin.sym} 1120 50 0 1 {name=l34 lab=vss}
N 1240 -50 1240 -30 {lab=s1}
N 1240 30 1240 50 {lab=vss}
C {capa.sym} 1240 0 0 0 {name=cw_s1 value=1f m=1}
C {lab_pin.sym} 1240 -50 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 1240 50 0 1 {name=l36 lab=vss}
N 1360 -50 1360 -30 {lab=g}
N 1360 30 1360 50 {lab=vss}
C {capa.sym} 1360 0 0 0 {name=cw_g value=1f m=1}
C {lab_pin.sym} 1360 -50 0 1 {name=l37 lab=g}
C {lab_pin.sym} 1360 50 0 1 {name=l38 lab=vss}
N 1480 -50 1480 -30 {lab=d1}
N 1480 30 1480 50 {lab=vss}
C {capa.sym} 1480 0 0 0 {name=cw_d1 value=1f m=1}
C {lab_pin.sym} 1480 -50 0 1 {name=l39 lab=d1}
C {lab_pin.sym} 1480 50 0 1 {name=l40 lab=vss}
C {iopin.sym} -400 -100 0 1 {name=p1 lab=a}
C {iopin.sym} -400 -70 0 1 {name=p2 lab=b}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=vprp}
C {iopin.sym} -400 -10 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 20 0 1 {name=p5 lab=vss}
