v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE PSEUDO-RESISTOR} -420 -320 0 0 0.4 0.4 {}
T {Eight cells at the sense cells' Is give about the conductance of the fbnet string, 0.2 to
0.45 nS at tt and slow_cold and 0.4 to 0.75 nS at fast_hot over 30 seeds. The strings of a
pair still differ by up to 50 %, so the signal that reaches vs is cut by the lower conductance
against the admittance of Cc.} -420 -280 0 0 0.2 0.2 {}
N 0 -80 0 -60 {lab=vdd}
N 0 60 0 80 {lab=vss}
N 80 -20 160 -20 {lab=n1}
C {cmfb_cell.sym} 0 0 0 0 {name=xc1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=a}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=vprp}
C {lab_pin.sym} 0 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 130 -20 0 0 {name=l5 lab=n1}
N 240 -80 240 -60 {lab=vdd}
N 240 60 240 80 {lab=vss}
N 320 -20 400 -20 {lab=n2}
C {cmfb_cell.sym} 240 0 0 0 {name=xc2}
C {lab_pin.sym} 160 20 0 0 {name=l6 lab=vprp}
C {lab_pin.sym} 240 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 240 80 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 370 -20 0 0 {name=l9 lab=n2}
N 480 -80 480 -60 {lab=vdd}
N 480 60 480 80 {lab=vss}
N 560 -20 640 -20 {lab=n3}
C {cmfb_cell.sym} 480 0 0 0 {name=xc3}
C {lab_pin.sym} 400 20 0 0 {name=l10 lab=vprp}
C {lab_pin.sym} 480 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 480 80 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 610 -20 0 0 {name=l13 lab=n3}
N 720 -80 720 -60 {lab=vdd}
N 720 60 720 80 {lab=vss}
N 800 -20 880 -20 {lab=n4}
C {cmfb_cell.sym} 720 0 0 0 {name=xc4}
C {lab_pin.sym} 640 20 0 0 {name=l14 lab=vprp}
C {lab_pin.sym} 720 -80 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 80 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 850 -20 0 0 {name=l17 lab=n4}
N 960 -80 960 -60 {lab=vdd}
N 960 60 960 80 {lab=vss}
N 1040 -20 1120 -20 {lab=n5}
C {cmfb_cell.sym} 960 0 0 0 {name=xc5}
C {lab_pin.sym} 880 20 0 0 {name=l18 lab=vprp}
C {lab_pin.sym} 960 -80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 960 80 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 1090 -20 0 0 {name=l21 lab=n5}
N 1200 -80 1200 -60 {lab=vdd}
N 1200 60 1200 80 {lab=vss}
N 1280 -20 1360 -20 {lab=n6}
C {cmfb_cell.sym} 1200 0 0 0 {name=xc6}
C {lab_pin.sym} 1120 20 0 0 {name=l22 lab=vprp}
C {lab_pin.sym} 1200 -80 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1200 80 0 1 {name=l24 lab=vss}
C {lab_wire.sym} 1330 -20 0 0 {name=l25 lab=n6}
N 1440 -80 1440 -60 {lab=vdd}
N 1440 60 1440 80 {lab=vss}
N 1520 -20 1600 -20 {lab=n7}
C {cmfb_cell.sym} 1440 0 0 0 {name=xc7}
C {lab_pin.sym} 1360 20 0 0 {name=l26 lab=vprp}
C {lab_pin.sym} 1440 -80 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1440 80 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 1570 -20 0 0 {name=l29 lab=n7}
N 1680 -80 1680 -60 {lab=vdd}
N 1680 60 1680 80 {lab=vss}
C {cmfb_cell.sym} 1680 0 0 0 {name=xc8}
C {lab_pin.sym} 1600 20 0 0 {name=l30 lab=vprp}
C {lab_pin.sym} 1680 -80 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1680 80 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1760 -20 0 1 {name=l33 lab=b}
C {iopin.sym} -400 -100 0 1 {name=p1 lab=a}
C {iopin.sym} -400 -70 0 1 {name=p2 lab=b}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=vprp}
C {iopin.sym} -400 -10 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 20 0 1 {name=p5 lab=vss}
