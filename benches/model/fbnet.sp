model parameters of the feedback network: C1, C2, the pseudo-resistor and the input node's other capacitance
* The model testbench adds the kit's corner and the cells in front of this deck.

vdd vdd 0 {vdd}
vref vref 0 {vref}
xdut inp inn xp xn outp outn vref 0 early earlyb vprp ipr idly vdd 0 fbnet
iipr ipr 0 250n
iidly idly 0 250n

* Every terminal held at vref; the ac drive moves from one to the next.
vinp inp vref dc 0 ac 0
vinn inn vref dc 0
vxp xp vref dc 0 ac 0
vxn xn vref dc 0
voutn outn vref dc 0 ac 0
voutp outp vref dc 0

.nodeset v(ipr)={vdd-0.45} v(idly)={vdd-0.5} v(xdut.vprn)={0.2} v(vprp)={vdd-0.4}
.nodeset v(early)={0} v(earlyb)={vdd}
.nodeset v(xdut.ramp)={vdd} v(xdut.lated)={0} v(xdut.lateb)={vdd} v(xdut.late)={0}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
* the sinks on ipr and idly belong to the bias block
let supply = -i(vdd) - 500n
echo "supply_current = $&supply"

* C1
alter @vinp[acmag] = 1
ac lin 1 1k 1k
let c1 = imag(i(vxp)) / (2 * pi * 1k)
echo "c1 = $&c1"
alter @vinp[acmag] = 0

* C2 AND PSEUDO-RESISTOR
alter @voutn[acmag] = 1
ac lin 1 1k 1k
let c2 = imag(i(vxp)) / (2 * pi * 1k)
echo "c2 = $&c2"
ac lin 1 1m 1m
let conductance = real(i(vxp))
echo "pseudo_conductance = $&conductance"
alter @voutn[acmag] = 0

* WHOLE INPUT NODE
alter @vxp[acmag] = 1
ac lin 1 1k 1k
let node = imag(-i(vxp)) / (2 * pi * 1k)
echo "node_capacitance = $&node"
alter @vxp[acmag] = 0

* PSEUDO-RESISTOR CURRENT
* A full-scale output puts about 0.2 V across each pseudo-resistor.
dc voutn -0.4 0.4 0.01
let pseudo_current = i(vxp)
wrdata fbnet_pseudo.dat pseudo_current
.endc
.end
