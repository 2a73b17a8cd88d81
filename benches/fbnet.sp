fbnet testbench: pseudo-resistor drop, high-pass corner, rectification, settle gates and delay
.include ../circuits/fbnet.sp
.option method=gear reltol=1e-4

* AMPLIFIER VIEW
* An ideal OTA closes the loop around the network, and a real input-pair
* device hangs on each input so its gate current flows through the
* pseudo-resistors.
vsup1 vdd1 0 {vdd}
vref1 vrs1 0 {vref}
rref1 vrs1 vref1 1k
xdut inp inn xp xn outp outn vref1 settle early earlyb vprp ipr idly vdd1 0 fbnet
iipr ipr 0 250n
iidly idly 0 250n

vin inc 0 {vref} ac 0
ein inp inc inpd 0 0.5
einn inn inc inpd 0 -0.5
vinpd inpd 0 0 ac 1

vcm cm 0 {vref}
eop outp cm xp xn 5000
eon outn cm xn xp 5000
cloadp outp 0 2p
cloadn outn 0 2p

vpair vddp 0 {vdd}
ipairp vddp sp 4u
xpairp dpair xp sp sp sg13_lv_pmos w=400u l=2u ng=80
ipairn vddp sn 4u
xpairn dpair xn sn sn sg13_lv_pmos w=400u l=2u ng=80
vdpair dpair 0 0.15

vsettle settlesrc 0 pwl(0 {vdd} 20u {vdd} 20.005u 0 3.0m 0 3.00001m {vdd})
esetoff settlesrc settleoff vdd1 0 0
rsettle settleoff settle 100
cearly early 0 20f
cearlyb earlyb 0 20f

* PSEUDO-RESISTOR VIEW
* Outputs driven at 1 kHz, 0.2 V peak, in opposite phase, while each input is
* held at the operating point of the amplifier view.
vsup2 vdd2 0 {vdd}
rref2 vrs1 vref2 1k
xpr inp2 inn2 xp2 xn2 outp2 outn2 vref2 0 early2 earlyb2 vprp2 ipr2 idly2 vdd2 0 fbnet
iipr2 ipr2 0 250n
iidly2 idly2 0 250n
vinp2 inp2 0 {vref}
vinn2 inn2 0 {vref}
vxp2 xp2 0 {vref}
vxn2 xn2 0 {vref}
voutn2 outn2 0 sin({vref} 0.2 1k) ac 1
voutp2 outp2 0 sin({vref} -0.2 1k)

* SETTLE GATE VIEW
* Settle held high; a current injected into xp3 returns through the vref gate
* and the pseudo-resistor gate, whose currents are read at their sources.
vsup3 vdd3 0 {vdd}
xsw inp3 inn3 xp3 xn3 outp3 outn3 vref3 vdd3 early3 earlyb3 vprp3 ipr3 idly3 vdd3 0 fbnet
iipr3 ipr3 0 250n
iidly3 idly3 0 250n
vinp3 inp3 0 {vref}
vinn3 inn3 0 {vref}
vref3 vref3 0 {vref}
voutn3 outn3 0 {vref}
voutp3 outp3 0 {vref}
iinj3 0 xp3 0

* OPERATING POINT GUESSES
* Every node fed by nA or pA starts near its DC level, as in the IP's own guesses.
* The amplifier view is guessed with settle low, as in its operating points.

* amplifier view
.nodeset v(xp)={vref} v(xn)={vref} v(sp)={vref+0.4} v(sn)={vref+0.4}
.nodeset v(ipr)={vdd-0.45} v(idly)={vdd-0.5} v(xdut.vprn)={0.2} v(vprp)={vdd-0.4}
.nodeset v(early)={0} v(earlyb)={vdd}
.nodeset v(xdut.ramp)={vdd} v(xdut.lated)={0} v(xdut.lateb)={vdd} v(xdut.late)={0}
.nodeset v(xdut.xprp.n1)={vref} v(xdut.xprp.n2)={vref} v(xdut.xprp.n3)={vref}
.nodeset v(xdut.xprn.n1)={vref} v(xdut.xprn.n2)={vref} v(xdut.xprn.n3)={vref}
.nodeset v(xdut.xprp.xc1.m)={vref} v(xdut.xprp.xc1.n2)={vref} v(xdut.xprp.xc1.g)={vref-0.27} v(xdut.xprp.xc1.s1)={vref+0.24} v(xdut.xprp.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprp.xc2.m)={vref} v(xdut.xprp.xc2.n2)={vref} v(xdut.xprp.xc2.g)={vref-0.27} v(xdut.xprp.xc2.s1)={vref+0.24} v(xdut.xprp.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprp.xc3.m)={vref} v(xdut.xprp.xc3.n2)={vref} v(xdut.xprp.xc3.g)={vref-0.27} v(xdut.xprp.xc3.s1)={vref+0.24} v(xdut.xprp.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprp.xc4.m)={vref} v(xdut.xprp.xc4.n2)={vref} v(xdut.xprp.xc4.g)={vref-0.27} v(xdut.xprp.xc4.s1)={vref+0.24} v(xdut.xprp.xc4.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprn.xc1.m)={vref} v(xdut.xprn.xc1.n2)={vref} v(xdut.xprn.xc1.g)={vref-0.27} v(xdut.xprn.xc1.s1)={vref+0.24} v(xdut.xprn.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprn.xc2.m)={vref} v(xdut.xprn.xc2.n2)={vref} v(xdut.xprn.xc2.g)={vref-0.27} v(xdut.xprn.xc2.s1)={vref+0.24} v(xdut.xprn.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprn.xc3.m)={vref} v(xdut.xprn.xc3.n2)={vref} v(xdut.xprn.xc3.g)={vref-0.27} v(xdut.xprn.xc3.s1)={vref+0.24} v(xdut.xprn.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xdut.xprn.xc4.m)={vref} v(xdut.xprn.xc4.n2)={vref} v(xdut.xprn.xc4.g)={vref-0.27} v(xdut.xprn.xc4.s1)={vref+0.24} v(xdut.xprn.xc4.d1)={0.84-0.58*vdd}

* pseudo-resistor view
.nodeset v(ipr2)={vdd-0.45} v(idly2)={vdd-0.5} v(xpr.vprn)={0.2} v(vprp2)={vdd-0.4}
.nodeset v(early2)={0} v(earlyb2)={vdd}
.nodeset v(xpr.ramp)={vdd} v(xpr.lated)={0} v(xpr.lateb)={vdd} v(xpr.late)={0}
.nodeset v(xpr.xprp.n1)={vref} v(xpr.xprp.n2)={vref} v(xpr.xprp.n3)={vref}
.nodeset v(xpr.xprn.n1)={vref} v(xpr.xprn.n2)={vref} v(xpr.xprn.n3)={vref}
.nodeset v(xpr.xprp.xc1.m)={vref} v(xpr.xprp.xc1.n2)={vref} v(xpr.xprp.xc1.g)={vref-0.27} v(xpr.xprp.xc1.s1)={vref+0.24} v(xpr.xprp.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprp.xc2.m)={vref} v(xpr.xprp.xc2.n2)={vref} v(xpr.xprp.xc2.g)={vref-0.27} v(xpr.xprp.xc2.s1)={vref+0.24} v(xpr.xprp.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprp.xc3.m)={vref} v(xpr.xprp.xc3.n2)={vref} v(xpr.xprp.xc3.g)={vref-0.27} v(xpr.xprp.xc3.s1)={vref+0.24} v(xpr.xprp.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprp.xc4.m)={vref} v(xpr.xprp.xc4.n2)={vref} v(xpr.xprp.xc4.g)={vref-0.27} v(xpr.xprp.xc4.s1)={vref+0.24} v(xpr.xprp.xc4.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprn.xc1.m)={vref} v(xpr.xprn.xc1.n2)={vref} v(xpr.xprn.xc1.g)={vref-0.27} v(xpr.xprn.xc1.s1)={vref+0.24} v(xpr.xprn.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprn.xc2.m)={vref} v(xpr.xprn.xc2.n2)={vref} v(xpr.xprn.xc2.g)={vref-0.27} v(xpr.xprn.xc2.s1)={vref+0.24} v(xpr.xprn.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprn.xc3.m)={vref} v(xpr.xprn.xc3.n2)={vref} v(xpr.xprn.xc3.g)={vref-0.27} v(xpr.xprn.xc3.s1)={vref+0.24} v(xpr.xprn.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xpr.xprn.xc4.m)={vref} v(xpr.xprn.xc4.n2)={vref} v(xpr.xprn.xc4.g)={vref-0.27} v(xpr.xprn.xc4.s1)={vref+0.24} v(xpr.xprn.xc4.d1)={0.84-0.58*vdd}

* settle gate view
.nodeset v(xp3)={vref}
.nodeset v(ipr3)={vdd-0.45} v(idly3)={vdd-0.5} v(xsw.vprn)={0.2} v(vprp3)={vdd-0.4}
.nodeset v(early3)={vdd} v(earlyb3)={0}
.nodeset v(xsw.ramp)={0} v(xsw.lated)={vdd} v(xsw.lateb)={0} v(xsw.late)={vdd}
.nodeset v(xsw.xprp.n1)={vref} v(xsw.xprp.n2)={vref} v(xsw.xprp.n3)={vref}
.nodeset v(xsw.xprn.n1)={vref} v(xsw.xprn.n2)={vref} v(xsw.xprn.n3)={vref}
.nodeset v(xsw.xprp.xc1.m)={vref} v(xsw.xprp.xc1.n2)={vref} v(xsw.xprp.xc1.g)={vref-0.27} v(xsw.xprp.xc1.s1)={vref+0.24} v(xsw.xprp.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprp.xc2.m)={vref} v(xsw.xprp.xc2.n2)={vref} v(xsw.xprp.xc2.g)={vref-0.27} v(xsw.xprp.xc2.s1)={vref+0.24} v(xsw.xprp.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprp.xc3.m)={vref} v(xsw.xprp.xc3.n2)={vref} v(xsw.xprp.xc3.g)={vref-0.27} v(xsw.xprp.xc3.s1)={vref+0.24} v(xsw.xprp.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprp.xc4.m)={vref} v(xsw.xprp.xc4.n2)={vref} v(xsw.xprp.xc4.g)={vref-0.27} v(xsw.xprp.xc4.s1)={vref+0.24} v(xsw.xprp.xc4.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprn.xc1.m)={vref} v(xsw.xprn.xc1.n2)={vref} v(xsw.xprn.xc1.g)={vref-0.27} v(xsw.xprn.xc1.s1)={vref+0.24} v(xsw.xprn.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprn.xc2.m)={vref} v(xsw.xprn.xc2.n2)={vref} v(xsw.xprn.xc2.g)={vref-0.27} v(xsw.xprn.xc2.s1)={vref+0.24} v(xsw.xprn.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprn.xc3.m)={vref} v(xsw.xprn.xc3.n2)={vref} v(xsw.xprn.xc3.g)={vref-0.27} v(xsw.xprn.xc3.s1)={vref+0.24} v(xsw.xprn.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xsw.xprn.xc4.m)={vref} v(xsw.xprn.xc4.n2)={vref} v(xsw.xprn.xc4.g)={vref-0.27} v(xsw.xprn.xc4.s1)={vref+0.24} v(xsw.xprn.xc4.d1)={0.84-0.58*vdd}

.control
set num_threads=1
save all

* OPERATING POINT
alter esetoff gain = 1
op
set vddv = "$&v(vdd1)"
set vrefv = "$&v(vrs1)"
let dropp = abs(v(xp)-v(outn))
let dropn = abs(v(xn)-v(outp))
let drop_mv = 1e3*(dropp + dropn + abs(dropp-dropn))/2
echo "drop_mv = $&drop_mv"
let vref_ua = -1e6*i(vref1)
echo "vref_ua = $&vref_ua"
alter vxp2 dc = $&v(xp)
alter vxn2 dc = $&v(xn)
op
set irefp = "$&i(vxp2)"
set irefn = "$&i(vxn2)"

* HIGH-PASS CORNER
ac dec 40 0.1 100k
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gmid find gain at=1k
let gmid3 = gmid - 3
set gmid3 = "$&gmid3"
meas ac flow when gain=$gmid3 rise=1
echo "gain_db = $&gmid"
echo "flow_hz = $&flow"
set flow = "$&flow"
let gpr = real(i(vxp2))
meas ac gpr1 find gpr at=1
let rpr_gohm = 1e-9/abs(gpr1)
echo "rpr_gohm = $&rpr_gohm"
set rpr_gohm = "$&rpr_gohm"

option gmin=1e-13
op
ac dec 40 0.1 100k
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gmid2 find gain at=1k
let gmid23 = gmid2 - 3
set gmid23 = "$&gmid23"
meas ac flow2 when gain=$gmid23 rise=1
let flow_gmin_pct = 100*abs(flow2-$flow)/$flow
echo "flow_gmin_pct = $&flow_gmin_pct"
option gmin=1e-12

* SETTLE GATE ON-RESISTANCE
set ronmax = 0
foreach shift -0.2 0 0.2
  let vlev = $vrefv + $shift
  alter vref3 dc = $&vlev
  alter voutn3 dc = $&vlev
  alter iinj3 dc = 0
  op
  set v0 = "$&v(xp3)"
  set ie0 = "$&i(vref3)"
  set il0 = "$&i(voutn3)"
  alter iinj3 dc = 100n
  op
  let rearly = (v(xp3)-$v0)/abs(i(vref3)-$ie0)
  let rlate = (v(xp3)-$v0)/abs(i(voutn3)-$il0)
  let rmax = (rearly + rlate + abs(rearly-rlate))/2
  let rmax = (rmax + $ronmax + abs(rmax-$ronmax))/2
  set ronmax = "$&rmax"
end
let ron_kohm = $ronmax/1e3
echo "ron_kohm = $&ron_kohm"

* TRANSIENT
alter esetoff gain = 0
* The operating points above need the default current tolerance, because
* at 1e-14 A every homotopy failed at slow_cold and the transient fallback
* left the release delay half charged. The transient carries pA through the
* pseudo-resistors and takes the tighter settings of the amplifier benches.
* At that tolerance the operating point at tt needed more Newton iterations
* than the default 100 once the cells' sink mirrored the follower.
option abstol=1e-14 rshunt=1e15 trtol=1 itl1=1000
tran 2u 3.05m
let vhalf = $vddv/2
set vhalf = "$&vhalf"
meas tran tearly when v(early)=$vhalf fall=1
meas tran tlate when v(xdut.late)=$vhalf fall=1
let delay_us = 1e6*(tlate-tearly)
echo "delay_us = $&delay_us"
meas tran trise when v(early)=$vhalf rise=1
meas tran tlrise when v(xdut.late)=$vhalf rise=1
let late_rise_ns = 1e9*(tlrise-trise)
echo "late_rise_ns = $&late_rise_ns"
meas tran isup avg i(vsup1) from=2.5m to=2.95m
let supply_ua = -1e6*isup
echo "supply_ua = $&supply_ua"

linearize
let win = (time ge 1m) * (time lt 3m)
let nwin = mean(win)
let meanp = mean(i(vxp2)*win)/nwin - $irefp
let meann = mean(i(vxn2)*win)/nwin - $irefn
let rectp = abs(meanp)
let rectn = abs(meann)
let rect_pa = 1e12*(rectp + rectn + abs(rectp-rectn))/2
echo "rect_pa = $&rect_pa"
let rect_shift_mv = rect_pa*$rpr_gohm
echo "rect_shift_mv = $&rect_shift_mv"
let icp = i(vxp2)*win
let ph = 2*pi*1e3*time
let h1 = sqrt(mean(icp*sin(ph))^2 + mean(icp*cos(ph))^2)
let hsum = 0
foreach k 2 3 4 5
  let hsum = hsum + mean(icp*sin($k*ph))^2 + mean(icp*cos($k*ph))^2
end
let harm_pct = 100*sqrt(hsum)/h1
echo "harm_pct = $&harm_pct"
.endc
.end
