v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-MODE FEEDBACK} -560 -640 0 0 0.4 0.4 {}
T {SENSE NETWORK} -40 -560 0 0 0.3 0.3 {}
T {SETTLE GATES} -40 80 0 0 0.3 0.3 {}
T {NMOS alone, at the narrowest width. A PMOS gate held off
at vdd tunnels over 1 pA into vs at fast_hot through its
drain overlap.} -40 340 0 0 0.2 0.2 {}
T {ERROR PAIR} 660 -560 0 0 0.3 0.3 {}
N 0 -450 0 -430 {lab=outp}
N 0 -370 0 -350 {lab=vs}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=ccp
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 0 -350 0 1 {name=l2 lab=vs}
T {2 pF, twice the admittance
against string mismatch} -40 -330 0 0 0.2 0.2 {}
N 300 -480 300 -460 {lab=vdd}
N 300 -340 300 -320 {lab=vss}
C {cmfb_pseudo.sym} 300 -400 0 0 {name=xrp}
C {lab_pin.sym} 220 -420 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 220 -380 0 0 {name=l4 lab=vprp}
C {lab_pin.sym} 380 -420 0 1 {name=l5 lab=vs}
C {lab_pin.sym} 300 -480 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 300 -320 0 1 {name=l7 lab=vss}
N 0 -150 0 -130 {lab=outn}
N 0 -70 0 -50 {lab=vs}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=ccn
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -150 0 1 {name=l8 lab=outn}
C {lab_pin.sym} 0 -50 0 1 {name=l9 lab=vs}
N 300 -180 300 -160 {lab=vdd}
N 300 -40 300 -20 {lab=vss}
C {cmfb_pseudo.sym} 300 -100 0 0 {name=xrn}
C {lab_pin.sym} 220 -120 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 220 -80 0 0 {name=l11 lab=vprp}
C {lab_pin.sym} 380 -120 0 1 {name=l12 lab=vs}
C {lab_pin.sym} 300 -180 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 300 -20 0 1 {name=l14 lab=vss}
N 20 150 20 170 {lab=outp}
N 20 230 20 250 {lab=vs}
N 20 200 80 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=gpn
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=vs}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=early}
C {lab_pin.sym} 80 200 0 1 {name=l18 lab=vss}
N 280 150 280 170 {lab=outn}
N 280 230 280 250 {lab=vs}
N 280 200 340 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=gnn
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 150 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 280 250 0 1 {name=l20 lab=vs}
C {lab_pin.sym} 240 200 0 0 {name=l21 lab=early}
C {lab_pin.sym} 340 200 0 1 {name=l22 lab=vss}
N 720 -450 720 -430 {lab=vdd}
N 720 -370 720 -350 {lab=da}
N 720 -400 780 -400 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=loads
l=12u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -450 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -350 0 1 {name=l24 lab=da}
C {lab_pin.sym} 680 -400 0 0 {name=l25 lab=da}
C {lab_pin.sym} 780 -400 0 1 {name=l26 lab=vdd}
N 980 -450 980 -430 {lab=vdd}
N 980 -370 980 -350 {lab=cmc}
N 980 -400 1040 -400 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=loadr
l=12u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -450 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 980 -350 0 1 {name=l28 lab=cmc}
C {lab_pin.sym} 940 -400 0 0 {name=l29 lab=cmc}
C {lab_pin.sym} 1040 -400 0 1 {name=l30 lab=vdd}
T {1 uA, the controlled sources'
2 x 12 um unit, mirrored 1:1} 920 -334 0 0 0.2 0.2 {}
N 720 -190 720 -170 {lab=da}
N 720 -110 720 -90 {lab=ct}
N 720 -140 780 -140 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -140 0 0 {name=errs
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -190 0 1 {name=l31 lab=da}
C {lab_pin.sym} 720 -90 0 1 {name=l32 lab=ct}
C {lab_pin.sym} 680 -140 0 0 {name=l33 lab=vs}
C {lab_pin.sym} 780 -140 0 1 {name=l34 lab=vss}
T {4 um2 keeps gate current
on vs under 1 pA} 660 -74 0 0 0.2 0.2 {}
N 980 -190 980 -170 {lab=cmc}
N 980 -110 980 -90 {lab=ct}
N 980 -140 1040 -140 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -140 0 0 {name=errr
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -190 0 1 {name=l35 lab=cmc}
C {lab_pin.sym} 980 -90 0 1 {name=l36 lab=ct}
C {lab_pin.sym} 940 -140 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 1040 -140 0 1 {name=l38 lab=vss}
N 850 70 850 90 {lab=ct}
N 850 150 850 170 {lab=vss}
N 850 120 910 120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 120 0 0 {name=tail
l=8u
w=4.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 850 70 0 1 {name=l39 lab=ct}
C {lab_pin.sym} 850 170 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 810 120 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 910 120 0 1 {name=l42 lab=vss}
T {2 uA, eight 0.25 uA units} 790 186 0 0 0.2 0.2 {}
C {ipin.sym} -520 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -520 -370 0 0 {name=p2 lab=outn}
C {ipin.sym} -520 -340 0 0 {name=p3 lab=vref}
C {opin.sym} -440 -400 0 0 {name=p4 lab=cmc}
C {ipin.sym} -520 -310 0 0 {name=p5 lab=vbn}
C {ipin.sym} -520 -280 0 0 {name=p6 lab=vprp}
C {ipin.sym} -520 -250 0 0 {name=p7 lab=early}
C {iopin.sym} -520 -220 0 1 {name=p8 lab=vdd}
C {iopin.sym} -520 -190 0 1 {name=p9 lab=vss}
