.include pseudo.sp

* SETTLE GATE
* NMOS at L = 1 um, where the kit's threshold is near 0.2 V. Narrow devices
* keep the off-state overlap tunnelling into xp and xn under 1 pA.
.subckt fbnet_tgate a b on onb vdd vss
xn a on  b vss sg13_lv_nmos w=0.3u l=1u ng=1
xp a onb b vdd sg13_lv_pmos w=0.3u l=1u ng=1
.ends fbnet_tgate

.subckt fbnet inp inn xp xn outp outn vref settle early earlyb vprp ipr idly vdd vss

* INPUT CAPACITORS C1
* 54 x 8 pF per side, top plate on the OTA input. C1/C2 is 108 (40.7 dB);
* the OTA's finite loop gain and the electrode's 10 nF take back about
* 0.9 dB, which leaves the gain near 39.8 dB.
xc1p1  xp inp cap_cmim w=73u l=73u
xc1p2  xp inp cap_cmim w=73u l=73u
xc1p3  xp inp cap_cmim w=73u l=73u
xc1p4  xp inp cap_cmim w=73u l=73u
xc1p5  xp inp cap_cmim w=73u l=73u
xc1p6  xp inp cap_cmim w=73u l=73u
xc1p7  xp inp cap_cmim w=73u l=73u
xc1p8  xp inp cap_cmim w=73u l=73u
xc1p9  xp inp cap_cmim w=73u l=73u
xc1p10 xp inp cap_cmim w=73u l=73u
xc1p11 xp inp cap_cmim w=73u l=73u
xc1p12 xp inp cap_cmim w=73u l=73u
xc1p13 xp inp cap_cmim w=73u l=73u
xc1p14 xp inp cap_cmim w=73u l=73u
xc1p15 xp inp cap_cmim w=73u l=73u
xc1p16 xp inp cap_cmim w=73u l=73u
xc1p17 xp inp cap_cmim w=73u l=73u
xc1p18 xp inp cap_cmim w=73u l=73u
xc1p19 xp inp cap_cmim w=73u l=73u
xc1p20 xp inp cap_cmim w=73u l=73u
xc1p21 xp inp cap_cmim w=73u l=73u
xc1p22 xp inp cap_cmim w=73u l=73u
xc1p23 xp inp cap_cmim w=73u l=73u
xc1p24 xp inp cap_cmim w=73u l=73u
xc1p25 xp inp cap_cmim w=73u l=73u
xc1p26 xp inp cap_cmim w=73u l=73u
xc1p27 xp inp cap_cmim w=73u l=73u
xc1p28 xp inp cap_cmim w=73u l=73u
xc1p29 xp inp cap_cmim w=73u l=73u
xc1p30 xp inp cap_cmim w=73u l=73u
xc1p31 xp inp cap_cmim w=73u l=73u
xc1p32 xp inp cap_cmim w=73u l=73u
xc1p33 xp inp cap_cmim w=73u l=73u
xc1p34 xp inp cap_cmim w=73u l=73u
xc1p35 xp inp cap_cmim w=73u l=73u
xc1p36 xp inp cap_cmim w=73u l=73u
xc1p37 xp inp cap_cmim w=73u l=73u
xc1p38 xp inp cap_cmim w=73u l=73u
xc1p39 xp inp cap_cmim w=73u l=73u
xc1p40 xp inp cap_cmim w=73u l=73u
xc1p41 xp inp cap_cmim w=73u l=73u
xc1p42 xp inp cap_cmim w=73u l=73u
xc1p43 xp inp cap_cmim w=73u l=73u
xc1p44 xp inp cap_cmim w=73u l=73u
xc1p45 xp inp cap_cmim w=73u l=73u
xc1p46 xp inp cap_cmim w=73u l=73u
xc1p47 xp inp cap_cmim w=73u l=73u
xc1p48 xp inp cap_cmim w=73u l=73u
xc1p49 xp inp cap_cmim w=73u l=73u
xc1p50 xp inp cap_cmim w=73u l=73u
xc1p51 xp inp cap_cmim w=73u l=73u
xc1p52 xp inp cap_cmim w=73u l=73u
xc1p53 xp inp cap_cmim w=73u l=73u
xc1p54 xp inp cap_cmim w=73u l=73u

xc1n1  xn inn cap_cmim w=73u l=73u
xc1n2  xn inn cap_cmim w=73u l=73u
xc1n3  xn inn cap_cmim w=73u l=73u
xc1n4  xn inn cap_cmim w=73u l=73u
xc1n5  xn inn cap_cmim w=73u l=73u
xc1n6  xn inn cap_cmim w=73u l=73u
xc1n7  xn inn cap_cmim w=73u l=73u
xc1n8  xn inn cap_cmim w=73u l=73u
xc1n9  xn inn cap_cmim w=73u l=73u
xc1n10 xn inn cap_cmim w=73u l=73u
xc1n11 xn inn cap_cmim w=73u l=73u
xc1n12 xn inn cap_cmim w=73u l=73u
xc1n13 xn inn cap_cmim w=73u l=73u
xc1n14 xn inn cap_cmim w=73u l=73u
xc1n15 xn inn cap_cmim w=73u l=73u
xc1n16 xn inn cap_cmim w=73u l=73u
xc1n17 xn inn cap_cmim w=73u l=73u
xc1n18 xn inn cap_cmim w=73u l=73u
xc1n19 xn inn cap_cmim w=73u l=73u
xc1n20 xn inn cap_cmim w=73u l=73u
xc1n21 xn inn cap_cmim w=73u l=73u
xc1n22 xn inn cap_cmim w=73u l=73u
xc1n23 xn inn cap_cmim w=73u l=73u
xc1n24 xn inn cap_cmim w=73u l=73u
xc1n25 xn inn cap_cmim w=73u l=73u
xc1n26 xn inn cap_cmim w=73u l=73u
xc1n27 xn inn cap_cmim w=73u l=73u
xc1n28 xn inn cap_cmim w=73u l=73u
xc1n29 xn inn cap_cmim w=73u l=73u
xc1n30 xn inn cap_cmim w=73u l=73u
xc1n31 xn inn cap_cmim w=73u l=73u
xc1n32 xn inn cap_cmim w=73u l=73u
xc1n33 xn inn cap_cmim w=73u l=73u
xc1n34 xn inn cap_cmim w=73u l=73u
xc1n35 xn inn cap_cmim w=73u l=73u
xc1n36 xn inn cap_cmim w=73u l=73u
xc1n37 xn inn cap_cmim w=73u l=73u
xc1n38 xn inn cap_cmim w=73u l=73u
xc1n39 xn inn cap_cmim w=73u l=73u
xc1n40 xn inn cap_cmim w=73u l=73u
xc1n41 xn inn cap_cmim w=73u l=73u
xc1n42 xn inn cap_cmim w=73u l=73u
xc1n43 xn inn cap_cmim w=73u l=73u
xc1n44 xn inn cap_cmim w=73u l=73u
xc1n45 xn inn cap_cmim w=73u l=73u
xc1n46 xn inn cap_cmim w=73u l=73u
xc1n47 xn inn cap_cmim w=73u l=73u
xc1n48 xn inn cap_cmim w=73u l=73u
xc1n49 xn inn cap_cmim w=73u l=73u
xc1n50 xn inn cap_cmim w=73u l=73u
xc1n51 xn inn cap_cmim w=73u l=73u
xc1n52 xn inn cap_cmim w=73u l=73u
xc1n53 xn inn cap_cmim w=73u l=73u
xc1n54 xn inn cap_cmim w=73u l=73u

* FEEDBACK CAPACITORS C2
* Two of the 36.5 um units a side, so C1/C2 keeps the units' ratio.
xc2p1 xp outn cap_cmim w=36.5u l=36.5u
xc2p2 xp outn cap_cmim w=36.5u l=36.5u
xc2n1 xn outp cap_cmim w=36.5u l=36.5u
xc2n2 xn outp cap_cmim w=36.5u l=36.5u

* PSEUDO-RESISTORS
xprp outn xp vprp vdd vss fbnet_pseudo
xprn outp xn vprp vdd vss fbnet_pseudo

* PSEUDO-RESISTOR BIAS
* The bias block sinks 0.25 uA from ipr, which sets 10 nA units. One unit
* feeds a ten-finger NMOS diode, so vprn gives 1 nA a finger, and two vprn
* fingers feed one PMOS unit, so vprp gives 2 nA a finger to the cells.
xbpd ipr ipr vdd vdd sg13_lv_pmos w=7.5u l=8u ng=25        ; 25 units of 10 nA
xbu1 vprn ipr vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
xbnd vprn vprn vss vss sg13_lv_nmos w=1.5u l=8u ng=10
xbn2 vprp vprn vss vss sg13_lv_nmos w=0.3u l=8u ng=2
xbpp vprp vprp vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
cw_ipr ipr vss 5f
cw_vprn vprn vss 5f
cw_vprp vprp vss 5f

* SETTLE BUFFER
* Long channels give the gate drives edges of tens of ns, which keeps the
* switches' charge kick small and lets the solver through every mismatch sample.
xsb1n earlyb settle vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xsb1p earlyb settle vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xsb2n early earlyb vss vss sg13_lv_nmos w=1u l=2u ng=1
xsb2p early earlyb vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* RELEASE DELAY
* A tenth of idly charges the 4 pF cmim from the falling edge of early, so
* the ramp reaches the first inverter's threshold about 80 us later. Short
* channels on the reset device and first inverter keep the off current at
* fast_hot far below the charging current.
xdlp  idly idly vdd vdd sg13_lv_pmos w=2u l=4u ng=5          ; 0.25 uA, five 0.4 x 4 um units
xdlc  ramp idly vdd vdd sg13_lv_pmos w=0.4u l=8u ng=1        ; 25 nA, two units in series
xdlr  ramp early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcdly ramp vss cap_cmim w=51.6u l=51.6u
xd1n  lated ramp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xd1p  lated ramp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xd2n  lateb lated vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xd2p  lateb lated vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xd3n  late lateb vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xd3p  late lateb vdd vdd sg13_lv_pmos w=1u l=2u ng=1
cw_lated lated vss 2f
cw_lateb lateb vss 10f
cw_late  late vss 10f

* SETTLE GATES
xgvp xp vref early earlyb vdd vss fbnet_tgate
xgvn xn vref early earlyb vdd vss fbnet_tgate
xgrp outn xp late lateb vdd vss fbnet_tgate
xgrn outp xn late lateb vdd vss fbnet_tgate

.ends fbnet
