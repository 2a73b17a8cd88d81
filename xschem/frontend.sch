v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TESTBENCH FRONT END} -560 -440 0 0 0.4 0.4 {}
T {Both electrodes, vref through its source resistance, the reference current and the
loads of the amplifier. Ground is node 0. The operating point guesses of the testbench
deck stay in the deck and are not drawn.} -560 -400 0 0 0.2 0.2 {}
C {electrode.sym} 200 -60 0 0 {name=xelectp noisy="\{noisy\}"}
C {lab_pin.sym} 120 -60 0 0 {name=l1 lab=sigp}
C {lab_pin.sym} 280 -60 0 1 {name=l2 lab=inp}
C {electrode.sym} 200 60 0 0 {name=xelectn noisy="\{noisy\}"}
C {lab_pin.sym} 120 60 0 0 {name=l3 lab=sign}
C {lab_pin.sym} 280 60 0 1 {name=l4 lab=inn}
N 200 230 200 250 {lab=vrefsrc}
N 200 310 200 330 {lab=vref}
C {res.sym} 200 280 0 0 {name=rref
value=1k
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 200 230 0 1 {name=l5 lab=vrefsrc}
C {lab_pin.sym} 200 330 0 1 {name=l6 lab=vref}
N 400 230 400 250 {lab=vdd}
N 400 310 400 330 {lab=ibias}
C {isource.sym} 400 280 0 0 {name=ibias value=1u}
C {lab_pin.sym} 400 230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 400 330 0 1 {name=l8 lab=ibias}
N 700 -120 700 -100 {lab=vdd}
N 700 100 700 140 {lab=0}
C {kagbioamp.sym} 700 0 0 0 {name=xamp vsupply="\{vdd\}"}
C {lab_pin.sym} 600 -60 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 600 -40 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 600 0 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 600 20 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 600 60 0 0 {name=l13 lab=settle}
C {lab_pin.sym} 800 -60 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 800 -40 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 700 -120 0 1 {name=l16 lab=vdd}
C {gnd.sym} 700 140 0 0 {name=l17 lab=0}
N 1000 -10 1000 10 {lab=outp}
N 1000 70 1000 90 {lab=0}
C {capa.sym} 1000 40 0 0 {name=cloadp
value=2p
footprint=1206
device="ceramic capacitor"
m=1}
C {lab_pin.sym} 1000 -10 0 1 {name=l18 lab=outp}
C {gnd.sym} 1000 90 0 0 {name=l19 lab=0}
N 1140 -10 1140 10 {lab=outn}
N 1140 70 1140 90 {lab=0}
C {capa.sym} 1140 40 0 0 {name=cloadn
value=2p
footprint=1206
device="ceramic capacitor"
m=1}
C {lab_pin.sym} 1140 -10 0 1 {name=l20 lab=outn}
C {gnd.sym} 1140 90 0 0 {name=l21 lab=0}
C {ipin.sym} -520 -300 0 0 {name=p1 lab=sigp}
C {ipin.sym} -520 -270 0 0 {name=p2 lab=sign}
C {opin.sym} -440 -300 0 0 {name=p3 lab=outp}
C {opin.sym} -440 -270 0 0 {name=p4 lab=outn}
C {ipin.sym} -520 -240 0 0 {name=p5 lab=settle}
C {iopin.sym} -520 -210 0 1 {name=p6 lab=vdd}
C {ipin.sym} -520 -180 0 0 {name=p7 lab=vrefsrc}
