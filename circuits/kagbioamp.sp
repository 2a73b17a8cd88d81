.subckt kagbioamp inp inn outp outn vref ibias settle vdd vss vsupply=1.14
xfbnet inp inn xp xn outp outn vref settle early earlyb vprp ipr idly vdd vss fbnet
xota xp xn outp outn cmc vbp vcp vdd vss ota
xcmfb outp outn vref cmc ibias vprp early vdd vss cmfb
xbias ibias vbp vcn vcp ipr idly vdd vss bias
cw_xp xp vss 10f
cw_xn xn vss 10f

* OPERATING POINT GUESSES
* Every node fed by nA or pA, or by the ideal ibias source, starts near its
* level with settle low. From 0 V the first Newton step throws such nodes far
* past the rails, where the kit's models return NaN, and the homotopies that
* follow stall on the pseudo-resistors' current limit, so ngspice falls back
* to a transient operating point that is not the DC solution. The guesses
* scale with vsupply and name only nodes inside the IP, so they hold for any
* instance name. The default of 1.14 V, the middle of the supply range, finds
* the operating point at both ends of the supply and temperature ranges at
* the tt, ss and ff process corners.
.param vmid={0.45*vsupply}

* bias
.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45}
.nodeset v(vbp)={vsupply-0.5} v(ipr)={vsupply-0.45} v(idly)={vsupply-0.5}
.nodeset v(xfbnet.vprn)={0.2} v(vprp)={vsupply-0.4}
.nodeset v(xbias.refn)={0.2} v(xbias.mirp)={0.2} v(xbias.refp)={vsupply-0.2}

* ota
.nodeset v(xota.ps)={vsupply-0.2} v(xota.tn)={vsupply-0.2} v(xota.tp)={vsupply-0.2}
.nodeset v(xota.fn)={0.14} v(xota.fp)={0.14}
.nodeset v(xota.vbs)={0.27} v(xota.vcs)={0.36} v(xota.sref)={0.13}
.nodeset v(xota.sf)={vsupply-0.22} v(xota.cf)={vsupply-0.22}
.nodeset v(outp)={vmid} v(outn)={vmid}

* cmfb
.nodeset v(xcmfb.vs)={vmid} v(cmc)={vsupply-0.5} v(xcmfb.da)={vsupply-0.5} v(xcmfb.ct)={0.17}

* inputs and release delay, settle low
.nodeset v(xp)={vmid} v(xn)={vmid}
.nodeset v(early)={0} v(earlyb)={vsupply}
.nodeset v(xfbnet.ramp)={vsupply} v(xfbnet.lated)={0} v(xfbnet.lateb)={vsupply} v(xfbnet.late)={0}

* pseudo-resistor strings
.nodeset v(xfbnet.xprp.n1)={vmid} v(xfbnet.xprp.n2)={vmid} v(xfbnet.xprp.n3)={vmid}
.nodeset v(xfbnet.xprn.n1)={vmid} v(xfbnet.xprn.n2)={vmid} v(xfbnet.xprn.n3)={vmid}

* pseudo-resistor cells
.nodeset v(xfbnet.xprp.xc1.m)={vmid} v(xfbnet.xprp.xc1.n2)={vmid} v(xfbnet.xprp.xc1.g)={vmid-0.27} v(xfbnet.xprp.xc1.s1)={vmid+0.24} v(xfbnet.xprp.xc1.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprp.xc2.m)={vmid} v(xfbnet.xprp.xc2.n2)={vmid} v(xfbnet.xprp.xc2.g)={vmid-0.27} v(xfbnet.xprp.xc2.s1)={vmid+0.24} v(xfbnet.xprp.xc2.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprp.xc3.m)={vmid} v(xfbnet.xprp.xc3.n2)={vmid} v(xfbnet.xprp.xc3.g)={vmid-0.27} v(xfbnet.xprp.xc3.s1)={vmid+0.24} v(xfbnet.xprp.xc3.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprp.xc4.m)={vmid} v(xfbnet.xprp.xc4.n2)={vmid} v(xfbnet.xprp.xc4.g)={vmid-0.27} v(xfbnet.xprp.xc4.s1)={vmid+0.24} v(xfbnet.xprp.xc4.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprn.xc1.m)={vmid} v(xfbnet.xprn.xc1.n2)={vmid} v(xfbnet.xprn.xc1.g)={vmid-0.27} v(xfbnet.xprn.xc1.s1)={vmid+0.24} v(xfbnet.xprn.xc1.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprn.xc2.m)={vmid} v(xfbnet.xprn.xc2.n2)={vmid} v(xfbnet.xprn.xc2.g)={vmid-0.27} v(xfbnet.xprn.xc2.s1)={vmid+0.24} v(xfbnet.xprn.xc2.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprn.xc3.m)={vmid} v(xfbnet.xprn.xc3.n2)={vmid} v(xfbnet.xprn.xc3.g)={vmid-0.27} v(xfbnet.xprn.xc3.s1)={vmid+0.24} v(xfbnet.xprn.xc3.d1)={0.84-0.58*vsupply}
.nodeset v(xfbnet.xprn.xc4.m)={vmid} v(xfbnet.xprn.xc4.n2)={vmid} v(xfbnet.xprn.xc4.g)={vmid-0.27} v(xfbnet.xprn.xc4.s1)={vmid+0.24} v(xfbnet.xprn.xc4.d1)={0.84-0.58*vsupply}

* sense strings
.include kagbioamp_guesses.sp
.ends kagbioamp
