v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FOLDED-CASCODE OTA} -760 -760 0 0 0.4 0.4 {}
T {Sign convention: v(outp) - v(outn) = A (v(xp) - v(xn)), and xp folds into
the outn branch. The sinks and their cascodes take their bias from the local
reference, so their unit can differ from the 0.6 x 8 um NMOS unit that the
CMFB tail shares with the bias block.} -760 -720 0 0 0.2 0.2 {}
T {INPUT PAIR
At L = 2 um the gate-drain overlap tunnelling flows against
the channel's gate current and cancels most of it, so the net
gate current is about 15 pA at tt and slow_cold whatever the
width (-50 pA at fast_hot, where the overlap part wins).
Width then buys flicker noise without raising the
pseudo-resistor drop, and the low Vsg widens the tail's margin.
Never cascode the pair's drain up to its gate, because that
removes the cancelling part.} -760 -600 0 0 0.2 0.2 {}
T {TOP SOURCES
The fixed half keeps current flowing when cmc starts at either
rail, and stays below the 1.5 uA that each sink leaves, so the
outputs can always fall. Both halves use L = 12 um against
flicker noise. The controlled half is only 2 um wide a finger,
which keeps the gate area on cmc, and so the CMFB loop's second
pole, within reach of a 50 degree margin.} -760 -380 0 0 0.2 0.2 {}
T {NMOS SINKS
The long unit keeps their flicker noise low, and its W/L of 0.2
keeps Vdsat near 0.12 V for the bottom of the swing.} -760 -180 0 0 0.2 0.2 {}
T {SINK REFERENCE} -40 -660 0 0 0.3 0.3 {}
T {NMOS CASCODE BIAS} 220 -660 0 0 0.3 0.3 {}
T {TAIL AND INPUT PAIR} 520 -400 0 0 0.3 0.3 {}
T {OUTN BRANCH} 1060 -660 0 0 0.3 0.3 {}
T {OUTP BRANCH} 1660 -660 0 0 0.3 0.3 {}
N 20 -570 20 -550 {lab=vdd}
N 20 -490 20 -470 {lab=sf}
N 20 -520 80 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=sfeed
l=12u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l2 lab=sf}
C {lab_pin.sym} -20 -520 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 80 -520 0 1 {name=l4 lab=vdd}
T {1 uA} -40 -454 0 0 0.2 0.2 {}
N 20 -310 20 -290 {lab=sf}
N 20 -230 20 -210 {lab=vbs}
N 20 -260 80 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=sfeedcas
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=sf}
C {lab_pin.sym} 20 -210 0 1 {name=l6 lab=vbs}
C {lab_pin.sym} -20 -260 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} 80 -260 0 1 {name=l8 lab=vdd}
N 20 210 20 230 {lab=vbs}
N 20 290 20 310 {lab=sref}
N 20 260 80 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=srefcas
l=4u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=vbs}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=sref}
C {lab_pin.sym} -20 260 0 0 {name=l11 lab=vcs}
C {lab_pin.sym} 80 260 0 1 {name=l12 lab=vss}
T {cascode density, holds sref
at the sinks' drain voltage} -40 326 0 0 0.2 0.2 {}
N 20 470 20 490 {lab=sref}
N 20 550 20 570 {lab=vss}
N 20 520 80 520 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=sref
l=20u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=sref}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l15 lab=vbs}
C {lab_pin.sym} 80 520 0 1 {name=l16 lab=vss}
T {1 uA, six sink units} -40 586 0 0 0.2 0.2 {}
N 280 -570 280 -550 {lab=vdd}
N 280 -490 280 -470 {lab=cf}
N 280 -520 340 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -520 0 0 {name=cfeed
l=12u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -470 0 1 {name=l18 lab=cf}
C {lab_pin.sym} 240 -520 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 340 -520 0 1 {name=l20 lab=vdd}
T {0.5 uA} 220 -454 0 0 0.2 0.2 {}
N 280 -310 280 -290 {lab=cf}
N 280 -230 280 -210 {lab=vcs}
N 280 -260 340 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -260 0 0 {name=cfeedcas
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -310 0 1 {name=l21 lab=cf}
C {lab_pin.sym} 280 -210 0 1 {name=l22 lab=vcs}
C {lab_pin.sym} 240 -260 0 0 {name=l23 lab=vcp}
C {lab_pin.sym} 340 -260 0 1 {name=l24 lab=vdd}
N 280 470 280 490 {lab=vcs}
N 280 550 280 570 {lab=vss}
N 280 520 340 520 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=cdiode
l=8u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 470 0 1 {name=l25 lab=vcs}
C {lab_pin.sym} 280 570 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 240 520 0 0 {name=l27 lab=vcs}
C {lab_pin.sym} 340 520 0 1 {name=l28 lab=vss}
T {sink Vds about 20 mV over
Vdsat at every corner} 220 586 0 0 0.2 0.2 {}
N 710 -310 710 -290 {lab=vdd}
N 710 -230 710 -210 {lab=ps}
N 710 -260 770 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 690 -260 0 0 {name=tail
l=12u
w=192u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 710 -310 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 710 -210 0 1 {name=l30 lab=ps}
C {lab_pin.sym} 670 -260 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 770 -260 0 1 {name=l32 lab=vdd}
T {8 uA, 48 vbp units} 650 -194 0 0 0.2 0.2 {}
N 580 -50 580 -30 {lab=ps}
N 580 30 580 50 {lab=fn}
N 580 0 640 0 {lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=inp
l=2u
w=400u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=l33 lab=ps}
C {lab_pin.sym} 580 50 0 1 {name=l34 lab=fn}
C {lab_pin.sym} 540 0 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 640 0 0 1 {name=l36 lab=ps}
T {4 uA, 800 um2,
weak inversion} 520 66 0 0 0.2 0.2 {}
N 840 -50 840 -30 {lab=ps}
N 840 30 840 50 {lab=fp}
N 840 0 900 0 {lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=inn
l=2u
w=400u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 -50 0 1 {name=l37 lab=ps}
C {lab_pin.sym} 840 50 0 1 {name=l38 lab=fp}
C {lab_pin.sym} 800 0 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 900 0 0 1 {name=l40 lab=ps}
N 1120 -570 1120 -550 {lab=vdd}
N 1120 -490 1120 -470 {lab=tn}
N 1120 -520 1180 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -520 0 0 {name=fixn
l=12u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -570 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 -470 0 1 {name=l42 lab=tn}
C {lab_pin.sym} 1080 -520 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1180 -520 0 1 {name=l44 lab=vdd}
T {0.5 uA, three vbp
units of 4 x 12 um} 1060 -454 0 0 0.2 0.2 {}
N 1380 -570 1380 -550 {lab=vdd}
N 1380 -490 1380 -470 {lab=tn}
N 1380 -520 1440 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -520 0 0 {name=ctln
l=12u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 -470 0 1 {name=l46 lab=tn}
C {lab_pin.sym} 1340 -520 0 0 {name=l47 lab=cmc}
C {lab_pin.sym} 1440 -520 0 1 {name=l48 lab=vdd}
T {1 uA, mirrors the
cmc diode 1:1} 1320 -454 0 0 0.2 0.2 {}
N 1120 -310 1120 -290 {lab=tn}
N 1120 -230 1120 -210 {lab=outn}
N 1120 -260 1180 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=capn
l=2u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -310 0 1 {name=l49 lab=tn}
C {lab_pin.sym} 1120 -210 0 1 {name=l50 lab=outn}
C {lab_pin.sym} 1080 -260 0 0 {name=l51 lab=vcp}
C {lab_pin.sym} 1180 -260 0 1 {name=l52 lab=vdd}
T {L = 2 um for Vsg, which
lifts the top of the swing} 1060 -194 0 0 0.2 0.2 {}
N 1120 210 1120 230 {lab=outn}
N 1120 290 1120 310 {lab=fn}
N 1120 260 1180 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=casn
l=4u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 210 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 1120 310 0 1 {name=l54 lab=fn}
C {lab_pin.sym} 1080 260 0 0 {name=l55 lab=vcs}
C {lab_pin.sym} 1180 260 0 1 {name=l56 lab=vss}
T {1.5 uA, deep weak inversion
for the lowest Vdsat} 1060 326 0 0 0.2 0.2 {}
N 1120 470 1120 490 {lab=fn}
N 1120 550 1120 570 {lab=vss}
N 1120 520 1180 520 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=sinkn
l=20u
w=132u
ng=33
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 470 0 1 {name=l57 lab=fn}
C {lab_pin.sym} 1120 570 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1080 520 0 0 {name=l59 lab=vbs}
C {lab_pin.sym} 1180 520 0 1 {name=l60 lab=vss}
T {5.5 uA, 33 units
of 4 x 20 um} 1060 586 0 0 0.2 0.2 {}
N 1720 -570 1720 -550 {lab=vdd}
N 1720 -490 1720 -470 {lab=tp}
N 1720 -520 1780 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -520 0 0 {name=fixp
l=12u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1720 -470 0 1 {name=l62 lab=tp}
C {lab_pin.sym} 1680 -520 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 1780 -520 0 1 {name=l64 lab=vdd}
N 1980 -570 1980 -550 {lab=vdd}
N 1980 -490 1980 -470 {lab=tp}
N 1980 -520 2040 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -520 0 0 {name=ctlp
l=12u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 -470 0 1 {name=l66 lab=tp}
C {lab_pin.sym} 1940 -520 0 0 {name=l67 lab=cmc}
C {lab_pin.sym} 2040 -520 0 1 {name=l68 lab=vdd}
N 1720 -310 1720 -290 {lab=tp}
N 1720 -230 1720 -210 {lab=outp}
N 1720 -260 1780 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -260 0 0 {name=capp
l=2u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -310 0 1 {name=l69 lab=tp}
C {lab_pin.sym} 1720 -210 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 1680 -260 0 0 {name=l71 lab=vcp}
C {lab_pin.sym} 1780 -260 0 1 {name=l72 lab=vdd}
N 1720 210 1720 230 {lab=outp}
N 1720 290 1720 310 {lab=fp}
N 1720 260 1780 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=casp
l=4u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 210 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 1720 310 0 1 {name=l74 lab=fp}
C {lab_pin.sym} 1680 260 0 0 {name=l75 lab=vcs}
C {lab_pin.sym} 1780 260 0 1 {name=l76 lab=vss}
N 1720 470 1720 490 {lab=fp}
N 1720 550 1720 570 {lab=vss}
N 1720 520 1780 520 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=sinkp
l=20u
w=132u
ng=33
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 470 0 1 {name=l77 lab=fp}
C {lab_pin.sym} 1720 570 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1680 520 0 0 {name=l79 lab=vbs}
C {lab_pin.sym} 1780 520 0 1 {name=l80 lab=vss}
C {ipin.sym} -700 20 0 0 {name=p1 lab=xp}
C {ipin.sym} -700 50 0 0 {name=p2 lab=xn}
C {opin.sym} -620 20 0 0 {name=p3 lab=outp}
C {opin.sym} -620 50 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 80 0 0 {name=p5 lab=cmc}
C {ipin.sym} -700 110 0 0 {name=p6 lab=vbp}
C {ipin.sym} -700 140 0 0 {name=p7 lab=vcp}
C {iopin.sym} -700 170 0 1 {name=p8 lab=vdd}
C {iopin.sym} -700 200 0 1 {name=p9 lab=vss}
