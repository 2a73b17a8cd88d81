* PSEUDO-RESISTOR CELL
* Both fbnet and cmfb include this file. ngspice warns about the second copy
* of each subcircuit and keeps the first, which is the same text.
* Two mirrored halves share the middle node m as source, n-well and gate
* reference, so the cell's current is Is tanh((a - b)/2UT): odd in a - b and
* blind to the common level of a and b. Nothing draws DC current from m: the
* gate g is held at m - Vsg(p3) by the follower p1 and the diodes p2 and p3,
* each with its n-well on its own source, so no body effect bends the
* reference as m moves with the signal. p1 and p2 carry equal currents
* (source 2 nA, sink 1 nA) and so cancel. The sink is cascoded: g moves with
* the signal, and an uncascoded sink's drain dependence alone made the cell
* 4 % uneven at 50 mV.
.subckt fbnet_cell a b vprp vprn vprc vdd vss
xha a g m m sg13_lv_pmos w=0.6u l=4u ng=1                  ; Is 117 pA at tt and slow_cold, 250 pA at fast_hot
xhb m g b m sg13_lv_pmos w=0.6u l=4u ng=1
xp1 vss m s1 s1 sg13_lv_pmos w=4u l=1u ng=2                ; wide, 0.16 to 0.24 V at 1 nA, headroom at slow_cold
xp2 n2 n2 s1 s1 sg13_lv_pmos w=4u l=1u ng=2                ; cancels p1
xp3 g g n2 n2 sg13_lv_pmos w=4.2u l=4u ng=7                ; 1 nA at 1/7 of the halves' Is density, same 0.6 x 4 um fingers
xsrc s1 vprp vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1         ; 2 nA
xsnc g vprc k vss sg13_lv_nmos w=0.6u l=2u ng=1            ; cascode, holds k near 0.15 V
xsnk k vprn vss vss sg13_lv_nmos w=0.15u l=8u ng=1         ; 1 nA
cw_m m vss 2f
cw_s1 s1 vss 1f
cw_g g vss 1f
.ends fbnet_cell

* PSEUDO-RESISTOR
* Four cells in series, so each carries a quarter of the 0.2 V peak across
* the whole and stays near its linear range: 1.9 GOhm at tt, 1.6 GOhm at
* slow_cold and 1.0 GOhm at fast_hot for small signals, and at most
* 117 pA (250 pA at fast_hot) for large ones.
.subckt fbnet_pseudo a b vprp vprn vprc vdd vss
xc1 a  n1 vprp vprn vprc vdd vss fbnet_cell
xc2 n1 n2 vprp vprn vprc vdd vss fbnet_cell
xc3 n2 n3 vprp vprn vprc vdd vss fbnet_cell
xc4 n3 b  vprp vprn vprc vdd vss fbnet_cell
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
.ends fbnet_pseudo

* SENSE CELL
* The CMFB sense strings carry no DC current besides leakage, so their
* own leakage sets the output common mode. The fbnet cell's follower p1
* drains to vss, and its gate-drain overlap then tunnels about 4 pA out of
* m at fast_hot, which pulled vs 6 mV under the outputs' mean. Here p1
* drains into pc, a follower of g, so d1 sits 20 to 30 mV under m and the
* overlap carries almost nothing. pc has four times the W/L of p3 so that
* p1 keeps over 0.1 V of drain-source voltage. At the density of p3 it left
* p1 near triode, and more operating points failed to converge.
.subckt cmfb_cell a b vprp vprn vprc vdd vss
xha a g m m sg13_lv_pmos w=0.6u l=4u ng=1                  ; same element as fbnet_cell
xhb m g b m sg13_lv_pmos w=0.6u l=4u ng=1
xp1 d1 m s1 s1 sg13_lv_pmos w=4u l=1u ng=2
xpc vss g d1 d1 sg13_lv_pmos w=4.2u l=1u ng=7              ; p3 fingers at L = 1 um
xp2 n2 n2 s1 s1 sg13_lv_pmos w=4u l=1u ng=2
xp3 g g n2 n2 sg13_lv_pmos w=4.2u l=4u ng=7
xsrc s1 vprp vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
xsnc g vprc k vss sg13_lv_nmos w=0.6u l=2u ng=1
xsnk k vprn vss vss sg13_lv_nmos w=0.15u l=8u ng=1
.ends cmfb_cell

* SENSE PSEUDO-RESISTOR
* Eight cells halve the conductance of the fbnet string, to 0.2 to 0.45 nS
* at tt and slow_cold and 0.4 to 0.75 nS at fast_hot over 30 seeds. The
* strings of a pair still differ by up to 50 %, so the signal that reaches
* vs is cut by the lower conductance against the admittance of Cc.
.subckt cmfb_pseudo a b vprp vprn vprc vdd vss
xc1 a  n1 vprp vprn vprc vdd vss cmfb_cell
xc2 n1 n2 vprp vprn vprc vdd vss cmfb_cell
xc3 n2 n3 vprp vprn vprc vdd vss cmfb_cell
xc4 n3 n4 vprp vprn vprc vdd vss cmfb_cell
xc5 n4 n5 vprp vprn vprc vdd vss cmfb_cell
xc6 n5 n6 vprp vprn vprc vdd vss cmfb_cell
xc7 n6 n7 vprp vprn vprc vdd vss cmfb_cell
xc8 n7 b  vprp vprn vprc vdd vss cmfb_cell
.ends cmfb_pseudo
