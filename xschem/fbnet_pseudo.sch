v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSEUDO-RESISTOR} -420 -300 0 0 0.4 0.4 {}
T {Four cells in series, so each carries a quarter of the 0.2 V peak across the whole and
stays near its linear range: about 3.7 GOhm at tt and 2.0 GOhm at fast_hot for small
signals, and at most 66 pA (140 pA at fast_hot) for large ones.} -420 -260 0 0 0.2 0.2 {}
N 0 -80 0 -60 {lab=vdd}
N 0 60 0 80 {lab=vss}
N 80 -20 160 -20 {lab=n1}
C {fbnet_cell.sym} 0 0 0 0 {name=xc1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=a}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=vprp}
C {lab_pin.sym} 0 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 130 -20 0 0 {name=l5 lab=n1}
N 240 -80 240 -60 {lab=vdd}
N 240 60 240 80 {lab=vss}
N 320 -20 400 -20 {lab=n2}
C {fbnet_cell.sym} 240 0 0 0 {name=xc2}
C {lab_pin.sym} 160 20 0 0 {name=l6 lab=vprp}
C {lab_pin.sym} 240 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 240 80 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 370 -20 0 0 {name=l9 lab=n2}
N 480 -80 480 -60 {lab=vdd}
N 480 60 480 80 {lab=vss}
N 560 -20 640 -20 {lab=n3}
C {fbnet_cell.sym} 480 0 0 0 {name=xc3}
C {lab_pin.sym} 400 20 0 0 {name=l10 lab=vprp}
C {lab_pin.sym} 480 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 480 80 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 610 -20 0 0 {name=l13 lab=n3}
N 720 -80 720 -60 {lab=vdd}
N 720 60 720 80 {lab=vss}
C {fbnet_cell.sym} 720 0 0 0 {name=xc4}
C {lab_pin.sym} 640 20 0 0 {name=l14 lab=vprp}
C {lab_pin.sym} 720 -80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 80 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 800 -20 0 1 {name=l17 lab=b}
T {WIRE LOADS} 80 140 0 0 0.3 0.3 {}
N 120 180 120 200 {lab=n1}
N 120 260 120 280 {lab=vss}
C {capa.sym} 120 230 0 0 {name=cw_n1 value=1f m=1}
C {lab_pin.sym} 120 180 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 120 280 0 1 {name=l19 lab=vss}
N 360 180 360 200 {lab=n2}
N 360 260 360 280 {lab=vss}
C {capa.sym} 360 230 0 0 {name=cw_n2 value=1f m=1}
C {lab_pin.sym} 360 180 0 1 {name=l20 lab=n2}
C {lab_pin.sym} 360 280 0 1 {name=l21 lab=vss}
N 600 180 600 200 {lab=n3}
N 600 260 600 280 {lab=vss}
C {capa.sym} 600 230 0 0 {name=cw_n3 value=1f m=1}
C {lab_pin.sym} 600 180 0 1 {name=l22 lab=n3}
C {lab_pin.sym} 600 280 0 1 {name=l23 lab=vss}
C {iopin.sym} -400 -100 0 1 {name=p1 lab=a}
C {iopin.sym} -400 -70 0 1 {name=p2 lab=b}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=vprp}
C {iopin.sym} -400 -10 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 20 0 1 {name=p5 lab=vss}
