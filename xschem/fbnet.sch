v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FEEDBACK NETWORK} -560 -1160 0 0 0.4 0.4 {}
T {INPUT CAPACITORS C1} -40 -840 0 0 0.3 0.3 {}
T {54 x 8 pF per side, top plate on the OTA input. C1/C2 is 108 (40.7 dB).
The OTA's finite loop gain and the electrode's 10 nF take back about
0.9 dB, which leaves the gain near 39.8 dB.} -40 -800 0 0 0.2 0.2 {}
T {FEEDBACK CAPACITORS C2} 360 -840 0 0 0.3 0.3 {}
T {Two of the 36.5 um units a side,
so C1/C2 keeps the units' ratio.} 360 -500 0 0 0.2 0.2 {}
T {PSEUDO-RESISTORS} 900 -840 0 0 0.3 0.3 {}
T {SETTLE GATES} 1300 -840 0 0 0.3 0.3 {}
N 0 -650 0 -630 {lab=xp}
N 0 -570 0 -550 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=c1p[54:1]
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -650 0 1 {name=l1 lab=xp}
C {lab_pin.sym} 0 -550 0 1 {name=l2 lab=inp}
N 180 -650 180 -630 {lab=xn}
N 180 -570 180 -550 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 180 -600 0 0 {name=c1n[54:1]
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
C {lab_pin.sym} 180 -650 0 1 {name=l3 lab=xn}
C {lab_pin.sym} 180 -550 0 1 {name=l4 lab=inn}
N 400 -650 400 -630 {lab=xp}
N 400 -570 400 -550 {lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=c2p[2:1]
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -650 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 400 -550 0 1 {name=l6 lab=outn}
N 580 -650 580 -630 {lab=xn}
N 580 -570 580 -550 {lab=outp}
C {sg13g2_pr/cap_cmim.sym} 580 -600 0 0 {name=c2n[2:1]
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 580 -650 0 1 {name=l7 lab=xn}
C {lab_pin.sym} 580 -550 0 1 {name=l8 lab=outp}
N 1000 -720 1000 -700 {lab=vdd}
N 1000 -580 1000 -560 {lab=vss}
C {fbnet_pseudo.sym} 1000 -640 0 0 {name=xprp}
C {lab_pin.sym} 920 -660 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 920 -620 0 0 {name=l10 lab=vprp}
C {lab_pin.sym} 1080 -660 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 1000 -720 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1000 -560 0 1 {name=l13 lab=vss}
N 1000 -480 1000 -460 {lab=vdd}
N 1000 -340 1000 -320 {lab=vss}
C {fbnet_pseudo.sym} 1000 -400 0 0 {name=xprn}
C {lab_pin.sym} 920 -420 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 920 -380 0 0 {name=l15 lab=vprp}
C {lab_pin.sym} 1080 -420 0 1 {name=l16 lab=xn}
C {lab_pin.sym} 1000 -480 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1000 -320 0 1 {name=l18 lab=vss}
N 1400 -720 1400 -700 {lab=vdd}
N 1400 -580 1400 -560 {lab=vss}
C {fbnet_tgate.sym} 1400 -640 0 0 {name=xgvp}
C {lab_pin.sym} 1320 -660 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 1320 -640 0 0 {name=l20 lab=early}
C {lab_pin.sym} 1320 -620 0 0 {name=l21 lab=earlyb}
C {lab_pin.sym} 1480 -660 0 1 {name=l22 lab=vref}
C {lab_pin.sym} 1400 -720 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1400 -560 0 1 {name=l24 lab=vss}
N 1400 -480 1400 -460 {lab=vdd}
N 1400 -340 1400 -320 {lab=vss}
C {fbnet_tgate.sym} 1400 -400 0 0 {name=xgvn}
C {lab_pin.sym} 1320 -420 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 1320 -400 0 0 {name=l26 lab=early}
C {lab_pin.sym} 1320 -380 0 0 {name=l27 lab=earlyb}
C {lab_pin.sym} 1480 -420 0 1 {name=l28 lab=vref}
C {lab_pin.sym} 1400 -480 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1400 -320 0 1 {name=l30 lab=vss}
N 1800 -720 1800 -700 {lab=vdd}
N 1800 -580 1800 -560 {lab=vss}
C {fbnet_tgate.sym} 1800 -640 0 0 {name=xgrp}
C {lab_pin.sym} 1720 -660 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1720 -640 0 0 {name=l32 lab=late}
C {lab_pin.sym} 1720 -620 0 0 {name=l33 lab=lateb}
C {lab_pin.sym} 1880 -660 0 1 {name=l34 lab=xp}
C {lab_pin.sym} 1800 -720 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1800 -560 0 1 {name=l36 lab=vss}
N 1800 -480 1800 -460 {lab=vdd}
N 1800 -340 1800 -320 {lab=vss}
C {fbnet_tgate.sym} 1800 -400 0 0 {name=xgrn}
C {lab_pin.sym} 1720 -420 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1720 -400 0 0 {name=l38 lab=late}
C {lab_pin.sym} 1720 -380 0 0 {name=l39 lab=lateb}
C {lab_pin.sym} 1880 -420 0 1 {name=l40 lab=xn}
C {lab_pin.sym} 1800 -480 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1800 -320 0 1 {name=l42 lab=vss}
T {PSEUDO-RESISTOR BIAS} -40 -60 0 0 0.3 0.3 {}
T {The bias block sinks 0.25 uA from ipr, which sets 10 nA units.
One unit feeds a ten-finger NMOS diode, so vprn gives 1 nA a finger,
and two vprn fingers feed one PMOS unit, so vprp gives 2 nA a
finger to the cells.} -40 -20 0 0 0.2 0.2 {}
N 20 150 20 170 {lab=vdd}
N 20 230 20 250 {lab=ipr}
N 20 200 80 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=bpd
l=8u
w=7.5u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l44 lab=ipr}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=ipr}
C {lab_pin.sym} 80 200 0 1 {name=l46 lab=vdd}
T {25 units of 10 nA} -40 266 0 0 0.2 0.2 {}
N 280 150 280 170 {lab=vdd}
N 280 230 280 250 {lab=vprn}
N 280 200 340 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=bu1
l=8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 150 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 280 250 0 1 {name=l48 lab=vprn}
C {lab_pin.sym} 240 200 0 0 {name=l49 lab=ipr}
C {lab_pin.sym} 340 200 0 1 {name=l50 lab=vdd}
N 540 150 540 170 {lab=vdd}
N 540 230 540 250 {lab=vprp}
N 540 200 600 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=bpp
l=8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 150 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 540 250 0 1 {name=l52 lab=vprp}
C {lab_pin.sym} 500 200 0 0 {name=l53 lab=vprp}
C {lab_pin.sym} 600 200 0 1 {name=l54 lab=vdd}
N 280 410 280 430 {lab=vprn}
N 280 490 280 510 {lab=vss}
N 280 460 340 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 460 0 0 {name=bnd
l=8u
w=1.5u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 410 0 1 {name=l55 lab=vprn}
C {lab_pin.sym} 280 510 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 240 460 0 0 {name=l57 lab=vprn}
C {lab_pin.sym} 340 460 0 1 {name=l58 lab=vss}
N 540 410 540 430 {lab=vprp}
N 540 490 540 510 {lab=vss}
N 540 460 600 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=bn2
l=8u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 410 0 1 {name=l59 lab=vprp}
C {lab_pin.sym} 540 510 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 500 460 0 0 {name=l61 lab=vprn}
C {lab_pin.sym} 600 460 0 1 {name=l62 lab=vss}
N 0 670 0 690 {lab=ipr}
N 0 750 0 770 {lab=vss}
C {capa.sym} 0 720 0 0 {name=cw_ipr value=5f m=1}
C {lab_pin.sym} 0 670 0 1 {name=l63 lab=ipr}
C {lab_pin.sym} 0 770 0 1 {name=l64 lab=vss}
N 140 670 140 690 {lab=vprn}
N 140 750 140 770 {lab=vss}
C {capa.sym} 140 720 0 0 {name=cw_vprn value=5f m=1}
C {lab_pin.sym} 140 670 0 1 {name=l65 lab=vprn}
C {lab_pin.sym} 140 770 0 1 {name=l66 lab=vss}
N 280 670 280 690 {lab=vprp}
N 280 750 280 770 {lab=vss}
C {capa.sym} 280 720 0 0 {name=cw_vprp value=5f m=1}
C {lab_pin.sym} 280 670 0 1 {name=l67 lab=vprp}
C {lab_pin.sym} 280 770 0 1 {name=l68 lab=vss}
T {SETTLE BUFFER} 860 -60 0 0 0.3 0.3 {}
T {Long channels give the gate drives edges of tens
of ns, which keeps the switches' charge kick small
and lets the solver through every mismatch sample.} 860 -20 0 0 0.2 0.2 {}
N 920 150 920 170 {lab=vdd}
N 920 230 920 250 {lab=earlyb}
N 920 200 980 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=sb1p
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 150 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 920 250 0 1 {name=l70 lab=earlyb}
C {lab_pin.sym} 880 200 0 0 {name=l71 lab=settle}
C {lab_pin.sym} 980 200 0 1 {name=l72 lab=vdd}
N 920 410 920 430 {lab=earlyb}
N 920 490 920 510 {lab=vss}
N 920 460 980 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=sb1n
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 410 0 1 {name=l73 lab=earlyb}
C {lab_pin.sym} 920 510 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 880 460 0 0 {name=l75 lab=settle}
C {lab_pin.sym} 980 460 0 1 {name=l76 lab=vss}
N 1180 150 1180 170 {lab=vdd}
N 1180 230 1180 250 {lab=early}
N 1180 200 1240 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=sb2p
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 150 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 250 0 1 {name=l78 lab=early}
C {lab_pin.sym} 1140 200 0 0 {name=l79 lab=earlyb}
C {lab_pin.sym} 1240 200 0 1 {name=l80 lab=vdd}
N 1180 410 1180 430 {lab=early}
N 1180 490 1180 510 {lab=vss}
N 1180 460 1240 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=sb2n
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 410 0 1 {name=l81 lab=early}
C {lab_pin.sym} 1180 510 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1140 460 0 0 {name=l83 lab=earlyb}
C {lab_pin.sym} 1240 460 0 1 {name=l84 lab=vss}
T {RELEASE DELAY} 1460 -60 0 0 0.3 0.3 {}
T {A tenth of idly charges the 4 pF cmim from the falling edge of early, so the ramp
reaches the first inverter's threshold about 85 us later. Short channels on the reset
device and first inverter keep the off current at fast_hot far below the charging current.} 1460 -20 0 0 0.2 0.2 {}
N 1520 150 1520 170 {lab=vdd}
N 1520 230 1520 250 {lab=idly}
N 1520 200 1580 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=dlp
l=4u
w=2u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 150 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1520 250 0 1 {name=l86 lab=idly}
C {lab_pin.sym} 1480 200 0 0 {name=l87 lab=idly}
C {lab_pin.sym} 1580 200 0 1 {name=l88 lab=vdd}
T {0.25 uA, five
0.4 x 4 um units} 1460 266 0 0 0.2 0.2 {}
N 1780 150 1780 170 {lab=vdd}
N 1780 230 1780 250 {lab=ramp}
N 1780 200 1840 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=dlc
l=8u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 150 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 250 0 1 {name=l90 lab=ramp}
C {lab_pin.sym} 1740 200 0 0 {name=l91 lab=idly}
C {lab_pin.sym} 1840 200 0 1 {name=l92 lab=vdd}
T {25 nA, two units
in series} 1720 266 0 0 0.2 0.2 {}
N 1780 410 1780 430 {lab=ramp}
N 1780 490 1780 510 {lab=vss}
N 1780 460 1840 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 460 0 0 {name=dlr
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 410 0 1 {name=l93 lab=ramp}
C {lab_pin.sym} 1780 510 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1740 460 0 0 {name=l95 lab=early}
C {lab_pin.sym} 1840 460 0 1 {name=l96 lab=vss}
N 2000 410 2000 430 {lab=ramp}
N 2000 490 2000 510 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 460 0 0 {name=cdly
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 410 0 1 {name=l97 lab=ramp}
C {lab_pin.sym} 2000 510 0 1 {name=l98 lab=vss}
N 2300 150 2300 170 {lab=vdd}
N 2300 230 2300 250 {lab=lated}
N 2300 200 2360 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 200 0 0 {name=d1p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 150 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2300 250 0 1 {name=l100 lab=lated}
C {lab_pin.sym} 2260 200 0 0 {name=l101 lab=ramp}
C {lab_pin.sym} 2360 200 0 1 {name=l102 lab=vdd}
N 2300 410 2300 430 {lab=lated}
N 2300 490 2300 510 {lab=vss}
N 2300 460 2360 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 460 0 0 {name=d1n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2300 410 0 1 {name=l103 lab=lated}
C {lab_pin.sym} 2300 510 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2260 460 0 0 {name=l105 lab=ramp}
C {lab_pin.sym} 2360 460 0 1 {name=l106 lab=vss}
N 2560 150 2560 170 {lab=vdd}
N 2560 230 2560 250 {lab=lateb}
N 2560 200 2620 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 200 0 0 {name=d2p
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2560 150 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2560 250 0 1 {name=l108 lab=lateb}
C {lab_pin.sym} 2520 200 0 0 {name=l109 lab=lated}
C {lab_pin.sym} 2620 200 0 1 {name=l110 lab=vdd}
N 2560 410 2560 430 {lab=lateb}
N 2560 490 2560 510 {lab=vss}
N 2560 460 2620 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 460 0 0 {name=d2n
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2560 410 0 1 {name=l111 lab=lateb}
C {lab_pin.sym} 2560 510 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2520 460 0 0 {name=l113 lab=lated}
C {lab_pin.sym} 2620 460 0 1 {name=l114 lab=vss}
N 2820 150 2820 170 {lab=vdd}
N 2820 230 2820 250 {lab=late}
N 2820 200 2880 200 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=d3p
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 150 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2820 250 0 1 {name=l116 lab=late}
C {lab_pin.sym} 2780 200 0 0 {name=l117 lab=lateb}
C {lab_pin.sym} 2880 200 0 1 {name=l118 lab=vdd}
N 2820 410 2820 430 {lab=late}
N 2820 490 2820 510 {lab=vss}
N 2820 460 2880 460 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 460 0 0 {name=d3n
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 410 0 1 {name=l119 lab=late}
C {lab_pin.sym} 2820 510 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2780 460 0 0 {name=l121 lab=lateb}
C {lab_pin.sym} 2880 460 0 1 {name=l122 lab=vss}
N 2300 670 2300 690 {lab=lated}
N 2300 750 2300 770 {lab=vss}
C {capa.sym} 2300 720 0 0 {name=cw_lated value=2f m=1}
C {lab_pin.sym} 2300 670 0 1 {name=l123 lab=lated}
C {lab_pin.sym} 2300 770 0 1 {name=l124 lab=vss}
N 2560 670 2560 690 {lab=lateb}
N 2560 750 2560 770 {lab=vss}
C {capa.sym} 2560 720 0 0 {name=cw_lateb value=10f m=1}
C {lab_pin.sym} 2560 670 0 1 {name=l125 lab=lateb}
C {lab_pin.sym} 2560 770 0 1 {name=l126 lab=vss}
N 2820 670 2820 690 {lab=late}
N 2820 750 2820 770 {lab=vss}
C {capa.sym} 2820 720 0 0 {name=cw_late value=10f m=1}
C {lab_pin.sym} 2820 670 0 1 {name=l127 lab=late}
C {lab_pin.sym} 2820 770 0 1 {name=l128 lab=vss}
C {ipin.sym} -520 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -770 0 0 {name=p2 lab=inn}
C {opin.sym} -440 -800 0 0 {name=p3 lab=xp}
C {opin.sym} -440 -770 0 0 {name=p4 lab=xn}
C {ipin.sym} -520 -740 0 0 {name=p5 lab=outp}
C {ipin.sym} -520 -710 0 0 {name=p6 lab=outn}
C {ipin.sym} -520 -680 0 0 {name=p7 lab=vref}
C {ipin.sym} -520 -650 0 0 {name=p8 lab=settle}
C {opin.sym} -440 -740 0 0 {name=p9 lab=early}
C {opin.sym} -440 -710 0 0 {name=p10 lab=earlyb}
C {opin.sym} -440 -680 0 0 {name=p11 lab=vprp}
C {ipin.sym} -520 -620 0 0 {name=p12 lab=ipr}
C {ipin.sym} -520 -590 0 0 {name=p13 lab=idly}
C {iopin.sym} -520 -560 0 1 {name=p14 lab=vdd}
C {iopin.sym} -520 -530 0 1 {name=p15 lab=vss}
