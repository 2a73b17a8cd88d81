.include electrode.sp

.subckt frontend sigp sign outp outn settle vdd vrefsrc noisy=0
xelectp sigp inp electrode noisy={noisy}
xelectn sign inn electrode noisy={noisy}
rref vrefsrc vref 1k
ibias vdd ibias 1u
xamp inp inn outp outn vref ibias settle vdd 0 kagbioamp
cloadp outp 0 2p
cloadn outn 0 2p

* OPERATING POINT GUESSES
* Every node fed by nA or pA, or by the ideal ibias source, starts near its
* level with settle low. From 0 V the first Newton step throws such nodes far
* past the rails, where the kit's models return NaN, and the homotopies that
* follow stall on the pseudo-resistors' current limit. Where they failed,
* ngspice fell back to a transient operating point that was not the DC
* solution. The guesses follow vdd and vref and need not be exact, but
* raising all of them by 60 mV brought the fallback back in one slow_cold seed.

* bias
.nodeset v(ibias)={0.35} v(xamp.vcp)={0.4} v(xamp.vcn)={0.45}
.nodeset v(xamp.vbp)={vdd-0.5} v(xamp.ipr)={vdd-0.45} v(xamp.idly)={vdd-0.5}
.nodeset v(xamp.xfbnet.vprn)={0.2} v(xamp.vprp)={vdd-0.4}
.nodeset v(xamp.xbias.refn)={0.2} v(xamp.xbias.mirp)={0.2} v(xamp.xbias.refp)={vdd-0.2}

* ota
.nodeset v(xamp.xota.ps)={vdd-0.2} v(xamp.xota.tn)={vdd-0.2} v(xamp.xota.tp)={vdd-0.2}
.nodeset v(xamp.xota.fn)={0.14} v(xamp.xota.fp)={0.14}
.nodeset v(xamp.xota.vbs)={0.27} v(xamp.xota.vcs)={0.36} v(xamp.xota.sref)={0.13}
.nodeset v(xamp.xota.sf)={vdd-0.22} v(xamp.xota.cf)={vdd-0.22}
.nodeset v(outp)={vref} v(outn)={vref}

* cmfb
.nodeset v(xamp.xcmfb.vs)={vref} v(xamp.cmc)={vdd-0.5} v(xamp.xcmfb.da)={vdd-0.5} v(xamp.xcmfb.ct)={0.17}

* inputs and release delay, settle low
.nodeset v(xamp.xp)={vref} v(xamp.xn)={vref}
.nodeset v(xamp.early)={0} v(xamp.earlyb)={vdd}
.nodeset v(xamp.xfbnet.ramp)={vdd} v(xamp.xfbnet.lated)={0} v(xamp.xfbnet.lateb)={vdd} v(xamp.xfbnet.late)={0}

* pseudo-resistor strings
.nodeset v(xamp.xfbnet.xprp.n1)={vref} v(xamp.xfbnet.xprp.n2)={vref} v(xamp.xfbnet.xprp.n3)={vref}
.nodeset v(xamp.xfbnet.xprn.n1)={vref} v(xamp.xfbnet.xprn.n2)={vref} v(xamp.xfbnet.xprn.n3)={vref}

* pseudo-resistor cells
.nodeset v(xamp.xfbnet.xprp.xc1.m)={vref} v(xamp.xfbnet.xprp.xc1.n2)={vref} v(xamp.xfbnet.xprp.xc1.g)={vref-0.27} v(xamp.xfbnet.xprp.xc1.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprp.xc2.m)={vref} v(xamp.xfbnet.xprp.xc2.n2)={vref} v(xamp.xfbnet.xprp.xc2.g)={vref-0.27} v(xamp.xfbnet.xprp.xc2.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprp.xc3.m)={vref} v(xamp.xfbnet.xprp.xc3.n2)={vref} v(xamp.xfbnet.xprp.xc3.g)={vref-0.27} v(xamp.xfbnet.xprp.xc3.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprp.xc4.m)={vref} v(xamp.xfbnet.xprp.xc4.n2)={vref} v(xamp.xfbnet.xprp.xc4.g)={vref-0.27} v(xamp.xfbnet.xprp.xc4.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc4.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprn.xc1.m)={vref} v(xamp.xfbnet.xprn.xc1.n2)={vref} v(xamp.xfbnet.xprn.xc1.g)={vref-0.27} v(xamp.xfbnet.xprn.xc1.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprn.xc2.m)={vref} v(xamp.xfbnet.xprn.xc2.n2)={vref} v(xamp.xfbnet.xprn.xc2.g)={vref-0.27} v(xamp.xfbnet.xprn.xc2.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprn.xc3.m)={vref} v(xamp.xfbnet.xprn.xc3.n2)={vref} v(xamp.xfbnet.xprn.xc3.g)={vref-0.27} v(xamp.xfbnet.xprn.xc3.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xamp.xfbnet.xprn.xc4.m)={vref} v(xamp.xfbnet.xprn.xc4.n2)={vref} v(xamp.xfbnet.xprn.xc4.g)={vref-0.27} v(xamp.xfbnet.xprn.xc4.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc4.d1)={0.84-0.58*vdd}

* sense strings
.include cmfb_guesses.sp
.ends frontend
