v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -560 -760 0 0 0.4 0.4 {}
T {The ibias node is vbn for every NMOS source in the IP. The cascode
holds the reference drain near the sinks' drain voltage, so the
mirrors match. The NMOS cascode bias is fed from the vcp diode, not
from vbp, so no bias loop can rest at zero current.} -560 -720 0 0 0.2 0.2 {}
T {NMOS REFERENCE} -40 -120 0 0 0.3 0.3 {}
T {PMOS CASCODE BIAS} 220 -400 0 0 0.3 0.3 {}
T {NMOS CASCODE BIAS} 480 -440 0 0 0.3 0.3 {}
T {PMOS REFERENCE} 740 -660 0 0 0.3 0.3 {}
T {FEEDBACK NETWORK CURRENTS} 1000 120 0 0 0.3 0.3 {}
T {WIRE LOADS} -40 480 0 0 0.3 0.3 {}
N 20 -50 20 -30 {lab=ibias}
N 20 30 20 50 {lab=refn}
N 20 0 80 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=refcas
l=4u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=refn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vcn}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
N 20 210 20 230 {lab=refn}
N 20 290 20 310 {lab=vss}
N 20 260 80 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=ref
l=8u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l5 lab=refn}
C {lab_pin.sym} 20 310 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 80 260 0 1 {name=l8 lab=vss}
T {1 uA, four 0.6 x 8 um units} -40 326 0 0 0.2 0.2 {}
N 280 -310 280 -290 {lab=vdd}
N 280 -230 280 -210 {lab=vcp}
N 280 -260 340 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -260 0 0 {name=diodecp
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -210 0 1 {name=l10 lab=vcp}
C {lab_pin.sym} 240 -260 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} 340 -260 0 1 {name=l12 lab=vdd}
T {top sources near 0.2 V
at every corner} 220 -194 0 0 0.2 0.2 {}
N 280 210 280 230 {lab=vcp}
N 280 290 280 310 {lab=vss}
N 280 260 340 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=mircp
l=8u
w=1.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 210 0 1 {name=l13 lab=vcp}
C {lab_pin.sym} 280 310 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 240 260 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 340 260 0 1 {name=l16 lab=vss}
T {0.5 uA} 220 326 0 0 0.2 0.2 {}
N 540 -310 540 -290 {lab=vdd}
N 540 -230 540 -210 {lab=vcn}
N 540 -260 600 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -260 0 0 {name=mircn
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -310 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 -210 0 1 {name=l18 lab=vcn}
C {lab_pin.sym} 500 -260 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 600 -260 0 1 {name=l20 lab=vdd}
T {0.5 uA} 480 -194 0 0 0.2 0.2 {}
N 540 210 540 230 {lab=vcn}
N 540 290 540 310 {lab=vss}
N 540 260 600 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=diodecn
l=8u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 210 0 1 {name=l21 lab=vcn}
C {lab_pin.sym} 540 310 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l23 lab=vcn}
C {lab_pin.sym} 600 260 0 1 {name=l24 lab=vss}
T {sink drains near 0.2 V
at every corner} 480 326 0 0 0.2 0.2 {}
N 800 -570 800 -550 {lab=vdd}
N 800 -490 800 -470 {lab=refp}
N 800 -520 860 -520 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -520 0 0 {name=refp
l=12u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 800 -470 0 1 {name=l26 lab=refp}
C {lab_pin.sym} 760 -520 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 860 -520 0 1 {name=l28 lab=vdd}
T {1 uA, six 4 x 12 um units,
the unit of every vbp source} 740 -454 0 0 0.2 0.2 {}
N 800 -310 800 -290 {lab=refp}
N 800 -230 800 -210 {lab=vbp}
N 800 -260 860 -260 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -260 0 0 {name=refpcas
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -310 0 1 {name=l29 lab=refp}
C {lab_pin.sym} 800 -210 0 1 {name=l30 lab=vbp}
C {lab_pin.sym} 760 -260 0 0 {name=l31 lab=vcp}
C {lab_pin.sym} 860 -260 0 1 {name=l32 lab=vdd}
N 800 -50 800 -30 {lab=vbp}
N 800 30 800 50 {lab=mirp}
N 800 0 860 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=mirpcas
l=4u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -50 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 800 50 0 1 {name=l34 lab=mirp}
C {lab_pin.sym} 760 0 0 0 {name=l35 lab=vcn}
C {lab_pin.sym} 860 0 0 1 {name=l36 lab=vss}
N 800 210 800 230 {lab=mirp}
N 800 290 800 310 {lab=vss}
N 800 260 860 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=mirp
l=8u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 210 0 1 {name=l37 lab=mirp}
C {lab_pin.sym} 800 310 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 760 260 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 860 260 0 1 {name=l40 lab=vss}
N 1060 210 1060 230 {lab=ipr}
N 1060 290 1060 310 {lab=vss}
N 1060 260 1120 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=mirpr
l=8u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 210 0 1 {name=l41 lab=ipr}
C {lab_pin.sym} 1060 310 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1020 260 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1120 260 0 1 {name=l44 lab=vss}
N 1320 210 1320 230 {lab=idly}
N 1320 290 1320 310 {lab=vss}
N 1320 260 1380 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=mirdly
l=8u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 210 0 1 {name=l45 lab=idly}
C {lab_pin.sym} 1320 310 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1380 260 0 1 {name=l48 lab=vss}
N 0 550 0 570 {lab=ibias}
N 0 630 0 650 {lab=vss}
C {capa.sym} 0 600 0 0 {name=cw_vbn value=20f m=1}
C {lab_pin.sym} 0 550 0 1 {name=l49 lab=ibias}
C {lab_pin.sym} 0 650 0 1 {name=l50 lab=vss}
N 140 550 140 570 {lab=refn}
N 140 630 140 650 {lab=vss}
C {capa.sym} 140 600 0 0 {name=cw_refn value=2f m=1}
C {lab_pin.sym} 140 550 0 1 {name=l51 lab=refn}
C {lab_pin.sym} 140 650 0 1 {name=l52 lab=vss}
N 280 550 280 570 {lab=vcp}
N 280 630 280 650 {lab=vss}
C {capa.sym} 280 600 0 0 {name=cw_vcp value=10f m=1}
C {lab_pin.sym} 280 550 0 1 {name=l53 lab=vcp}
C {lab_pin.sym} 280 650 0 1 {name=l54 lab=vss}
N 420 550 420 570 {lab=vcn}
N 420 630 420 650 {lab=vss}
C {capa.sym} 420 600 0 0 {name=cw_vcn value=10f m=1}
C {lab_pin.sym} 420 550 0 1 {name=l55 lab=vcn}
C {lab_pin.sym} 420 650 0 1 {name=l56 lab=vss}
N 560 550 560 570 {lab=vbp}
N 560 630 560 650 {lab=vss}
C {capa.sym} 560 600 0 0 {name=cw_vbp value=20f m=1}
C {lab_pin.sym} 560 550 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 560 650 0 1 {name=l58 lab=vss}
N 700 550 700 570 {lab=mirp}
N 700 630 700 650 {lab=vss}
C {capa.sym} 700 600 0 0 {name=cw_mirp value=2f m=1}
C {lab_pin.sym} 700 550 0 1 {name=l59 lab=mirp}
C {lab_pin.sym} 700 650 0 1 {name=l60 lab=vss}
N 840 550 840 570 {lab=refp}
N 840 630 840 650 {lab=vss}
C {capa.sym} 840 600 0 0 {name=cw_refp value=2f m=1}
C {lab_pin.sym} 840 550 0 1 {name=l61 lab=refp}
C {lab_pin.sym} 840 650 0 1 {name=l62 lab=vss}
C {ipin.sym} -520 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -440 -400 0 0 {name=p2 lab=vbp}
C {opin.sym} -440 -370 0 0 {name=p3 lab=vcn}
C {opin.sym} -440 -340 0 0 {name=p4 lab=vcp}
C {opin.sym} -440 -310 0 0 {name=p5 lab=ipr}
C {opin.sym} -440 -280 0 0 {name=p6 lab=idly}
C {iopin.sym} -520 -370 0 1 {name=p7 lab=vdd}
C {iopin.sym} -520 -340 0 1 {name=p8 lab=vss}
