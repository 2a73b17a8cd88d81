* PSEUDO-RESISTOR CELL
* Both fbnet and cmfb include this file. ngspice warns about the second copy
* of each subcircuit and keeps the first, which is the same text.
* Two mirrored halves share the middle node m as source, n-well and gate
* reference, so the cell's current is Is tanh((a - b)/2UT): odd in a - b and
* blind to the common level of a and b. Nothing draws DC current from m: the
* follower p1 lifts m to s1, the diode p2 brings it back down to n2, and the
* replica p3 sets g one source-gate voltage under it, each with its n-well
* on its own source.
* The source current splits between p1 and the p2-p3 chain, and the sink
* under the chain mirrors p1's current, so the split holds by itself. Near
* a rail, where the source or the sink runs out of headroom, both branches
* lose current together, m - g shrinks and the cell carries less, never
* more. A fixed sink kept the chain's current while p1 starved, and g
* then followed vdd instead of m (m - g doubled and the cell carried 100
* times its limit). The sink has twice the diode's length because at
* fast_hot the diode's drain-source voltage is only one or two UT and it
* passes less than the sink at the same gate voltage.
* The replica p3 has twice the sense cell's fingers, which halves Is for
* the 4 pF C2. A halved source current did the same at tt but let the cell
* carry 1.8 times its limit at fast_hot with one end at vdd.
* The NMOS mirror sets the split, so its mismatch moves m - g and Is more
* than any other pair's. At 16 times the sense cell's area it halves the
* spread of the strings' conductance, which turns mains common mode into
* differential signal.
.subckt fbnet_cell a b vprp vdd vss
xha a g m m sg13_lv_pmos w=0.6u l=4u ng=1
xhb m g b m sg13_lv_pmos w=0.6u l=4u ng=1
xsrc s1 vprp vdd vdd sg13_lv_pmos w=0.6u l=8u ng=2          ; 4 nA, two vprp fingers
xp1 d1 m s1 s1 sg13_lv_pmos w=4u l=1u ng=2
xp2 n2 n2 s1 s1 sg13_lv_pmos w=4u l=1u ng=2
xp3 g g n2 n2 sg13_lv_pmos w=14.4u l=4u ng=24             ; 24 of the halves' 0.6 x 4 um fingers
xnd d1 d1 vss vss sg13_lv_nmos w=0.6u l=32u ng=1
xsnk g d1 vss vss sg13_lv_nmos w=0.6u l=64u ng=1          ; mirrors p1
cw_m m vss 2f
cw_s1 s1 vss 1f
cw_g g vss 1f
cw_d1 d1 vss 1f
.ends fbnet_cell

* PSEUDO-RESISTOR
* Four cells in series, so each carries a quarter of the 0.2 V peak across
* the whole and stays near its linear range: about 3.7 GOhm at tt and
* 2.0 GOhm at fast_hot for small signals, and at most 66 pA (140 pA at
* fast_hot) for large ones.
.subckt fbnet_pseudo a b vprp vdd vss
xc1 a  n1 vprp vdd vss fbnet_cell
xc2 n1 n2 vprp vdd vss fbnet_cell
xc3 n2 n3 vprp vdd vss fbnet_cell
xc4 n3 b  vprp vdd vss fbnet_cell
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
.ends fbnet_pseudo

* SENSE CELL
* The CMFB sense strings carry no DC current besides leakage, so their own
* leakage sets the output common mode. In the feedback cell p1's gate-drain
* overlap tunnels pA out of m at fast_hot. Here p1 drains into pc, a
* follower of g, so d1 sits 20 to 30 mV under m and the overlap carries
* almost nothing. pc has four times the W/L of p3 so that p1 keeps its
* drain-source voltage.
.subckt cmfb_cell a b vprp vdd vss
xha a g m m sg13_lv_pmos w=0.6u l=4u ng=1
xhb m g b m sg13_lv_pmos w=0.6u l=4u ng=1
xsrc s1 vprp vdd vdd sg13_lv_pmos w=0.6u l=8u ng=2          ; 4 nA, two vprp fingers
xp1 d1 m s1 s1 sg13_lv_pmos w=4u l=1u ng=2
xpc d1x g d1 d1 sg13_lv_pmos w=14.4u l=1u ng=12
xp2 n2 n2 s1 s1 sg13_lv_pmos w=4u l=1u ng=2
xp3 g g n2 n2 sg13_lv_pmos w=7.2u l=4u ng=12              ; twelve of the halves' 0.6 x 4 um fingers
xnd d1x d1x vss vss sg13_lv_nmos w=0.15u l=8u ng=1
xsnk g d1x vss vss sg13_lv_nmos w=0.15u l=16u ng=1         ; mirrors p1
.ends cmfb_cell

* SENSE PSEUDO-RESISTOR
* Eight cells at the sense cells' Is give about the conductance of the
* fbnet string, 0.2 to 0.45 nS at tt and slow_cold and 0.4 to 0.75 nS at
* fast_hot over 30 seeds. The strings of a pair still differ by up to 50 %,
* so the signal that reaches vs is cut by the lower conductance against
* the admittance of Cc.
.subckt cmfb_pseudo a b vprp vdd vss
xc1 a  n1 vprp vdd vss cmfb_cell
xc2 n1 n2 vprp vdd vss cmfb_cell
xc3 n2 n3 vprp vdd vss cmfb_cell
xc4 n3 n4 vprp vdd vss cmfb_cell
xc5 n4 n5 vprp vdd vss cmfb_cell
xc6 n5 n6 vprp vdd vss cmfb_cell
xc7 n6 n7 vprp vdd vss cmfb_cell
xc8 n7 b  vprp vdd vss cmfb_cell
.ends cmfb_pseudo
