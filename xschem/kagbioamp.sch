v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAGBIOAMP} -560 -440 0 0 0.4 0.4 {}
T {Fully differential neural-recording amplifier. C1/C2 sets the midband gain, the
pseudo-resistors the high-pass corner, and the CMFB holds the outputs' common
mode at vref through the OTA's controlled top sources.} -560 -400 0 0 0.2 0.2 {}
N 500 -160 500 -140 {lab=vdd}
N 500 140 500 160 {lab=vss}
C {fbnet.sym} 500 0 0 0 {name=xfbnet}
C {lab_pin.sym} 400 -100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 400 -80 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 400 -40 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 400 -20 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 400 20 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=settle}
C {lab_pin.sym} 400 80 0 0 {name=l7 lab=ipr}
C {lab_pin.sym} 400 100 0 0 {name=l8 lab=idly}
C {lab_pin.sym} 600 -100 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 600 -80 0 1 {name=l10 lab=xn}
C {lab_pin.sym} 600 20 0 1 {name=l11 lab=early}
C {lab_pin.sym} 600 40 0 1 {name=l12 lab=earlyb}
C {lab_pin.sym} 600 80 0 1 {name=l13 lab=vprp}
C {lab_pin.sym} 500 -160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 500 160 0 1 {name=l15 lab=vss}
N 1000 -120 1000 -100 {lab=vdd}
N 1000 100 1000 120 {lab=vss}
C {ota.sym} 1000 0 0 0 {name=xota}
C {lab_pin.sym} 900 -60 0 0 {name=l16 lab=xp}
C {lab_pin.sym} 900 -40 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 900 20 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} 900 40 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 900 60 0 0 {name=l20 lab=vcp}
C {lab_pin.sym} 1100 -60 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1100 -40 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 1000 -120 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1000 120 0 1 {name=l24 lab=vss}
N 1000 330 1000 350 {lab=vdd}
N 1000 550 1000 570 {lab=vss}
C {cmfb.sym} 1000 450 0 0 {name=xcmfb}
C {lab_pin.sym} 900 390 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 900 410 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 900 430 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 900 470 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 900 490 0 0 {name=l29 lab=vprp}
C {lab_pin.sym} 900 510 0 0 {name=l30 lab=early}
C {lab_pin.sym} 1100 390 0 1 {name=l31 lab=cmc}
C {lab_pin.sym} 1000 330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1000 570 0 1 {name=l33 lab=vss}
N 0 330 0 350 {lab=vdd}
N 0 550 0 570 {lab=vss}
C {bias.sym} 0 450 0 0 {name=xbias}
C {lab_pin.sym} -100 390 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 100 390 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 100 410 0 1 {name=l36 lab=vcn}
C {lab_pin.sym} 100 430 0 1 {name=l37 lab=vcp}
C {lab_pin.sym} 100 470 0 1 {name=l38 lab=ipr}
C {lab_pin.sym} 100 490 0 1 {name=l39 lab=idly}
C {lab_pin.sym} 0 330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 0 570 0 1 {name=l41 lab=vss}
T {WIRE LOADS} 700 -340 0 0 0.3 0.3 {}
N 740 -310 740 -290 {lab=xp}
N 740 -230 740 -210 {lab=vss}
C {capa.sym} 740 -260 0 0 {name=cw_xp value=10f m=1}
C {lab_pin.sym} 740 -310 0 1 {name=l42 lab=xp}
C {lab_pin.sym} 740 -210 0 1 {name=l43 lab=vss}
N 860 -310 860 -290 {lab=xn}
N 860 -230 860 -210 {lab=vss}
C {capa.sym} 860 -260 0 0 {name=cw_xn value=10f m=1}
C {lab_pin.sym} 860 -310 0 1 {name=l44 lab=xn}
C {lab_pin.sym} 860 -210 0 1 {name=l45 lab=vss}
C {ipin.sym} -520 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -270 0 0 {name=p2 lab=inn}
C {opin.sym} -440 -300 0 0 {name=p3 lab=outp}
C {opin.sym} -440 -270 0 0 {name=p4 lab=outn}
C {ipin.sym} -520 -240 0 0 {name=p5 lab=vref}
C {ipin.sym} -520 -210 0 0 {name=p6 lab=ibias}
C {ipin.sym} -520 -180 0 0 {name=p7 lab=settle}
C {iopin.sym} -520 -150 0 1 {name=p8 lab=vdd}
C {iopin.sym} -520 -120 0 1 {name=p9 lab=vss}
