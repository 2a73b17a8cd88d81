* OPERATING POINT GUESSES
* The same starting values as the IP's own guesses in kagbioamp.sp, so the first
* Newton step stays within the rails.
.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45}
.nodeset v(vbp)={vdd-0.5} v(ipr)={vdd-0.45} v(idly)={vdd-0.5}
.nodeset v(xfbnet.vprn)={0.2} v(vprp)={vdd-0.4}
.nodeset v(xbias.refn)={0.2} v(xbias.mirp)={0.2} v(xbias.refp)={vdd-0.2}
.nodeset v(xota.ps)={vdd-0.2} v(xota.tn)={vdd-0.2} v(xota.tp)={vdd-0.2}
.nodeset v(xota.fn)={0.14} v(xota.fp)={0.14}
.nodeset v(xota.vbs)={0.27} v(xota.vcs)={0.36} v(xota.sref)={0.13}
.nodeset v(xota.sf)={vdd-0.22} v(xota.cf)={vdd-0.22}
.nodeset v(outp)={vref} v(outn)={vref}
.nodeset v(xcmfb.vs)={vref} v(cmc)={vdd-0.5} v(xcmfb.da)={vdd-0.5} v(xcmfb.ct)={0.17}
.nodeset v(xp)={vref} v(xn)={vref}
.nodeset v(early)={0} v(earlyb)={vdd}
.nodeset v(xfbnet.ramp)={vdd} v(xfbnet.lated)={0} v(xfbnet.lateb)={vdd} v(xfbnet.late)={0}
.nodeset v(xfbnet.xprp.n1)={vref} v(xfbnet.xprp.n2)={vref} v(xfbnet.xprp.n3)={vref}
.nodeset v(xfbnet.xprn.n1)={vref} v(xfbnet.xprn.n2)={vref} v(xfbnet.xprn.n3)={vref}
.nodeset v(xfbnet.xprp.xc1.m)={vref} v(xfbnet.xprp.xc1.n2)={vref} v(xfbnet.xprp.xc1.g)={vref-0.27} v(xfbnet.xprp.xc1.s1)={vref+0.24} v(xfbnet.xprp.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprp.xc2.m)={vref} v(xfbnet.xprp.xc2.n2)={vref} v(xfbnet.xprp.xc2.g)={vref-0.27} v(xfbnet.xprp.xc2.s1)={vref+0.24} v(xfbnet.xprp.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprp.xc3.m)={vref} v(xfbnet.xprp.xc3.n2)={vref} v(xfbnet.xprp.xc3.g)={vref-0.27} v(xfbnet.xprp.xc3.s1)={vref+0.24} v(xfbnet.xprp.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprp.xc4.m)={vref} v(xfbnet.xprp.xc4.n2)={vref} v(xfbnet.xprp.xc4.g)={vref-0.27} v(xfbnet.xprp.xc4.s1)={vref+0.24} v(xfbnet.xprp.xc4.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprn.xc1.m)={vref} v(xfbnet.xprn.xc1.n2)={vref} v(xfbnet.xprn.xc1.g)={vref-0.27} v(xfbnet.xprn.xc1.s1)={vref+0.24} v(xfbnet.xprn.xc1.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprn.xc2.m)={vref} v(xfbnet.xprn.xc2.n2)={vref} v(xfbnet.xprn.xc2.g)={vref-0.27} v(xfbnet.xprn.xc2.s1)={vref+0.24} v(xfbnet.xprn.xc2.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprn.xc3.m)={vref} v(xfbnet.xprn.xc3.n2)={vref} v(xfbnet.xprn.xc3.g)={vref-0.27} v(xfbnet.xprn.xc3.s1)={vref+0.24} v(xfbnet.xprn.xc3.d1)={0.84-0.58*vdd}
.nodeset v(xfbnet.xprn.xc4.m)={vref} v(xfbnet.xprn.xc4.n2)={vref} v(xfbnet.xprn.xc4.g)={vref-0.27} v(xfbnet.xprn.xc4.s1)={vref+0.24} v(xfbnet.xprn.xc4.d1)={0.84-0.58*vdd}
.nodeset v(xcmfb.xrp.n1)={vref} v(xcmfb.xrp.n2)={vref} v(xcmfb.xrp.n3)={vref} v(xcmfb.xrp.n4)={vref} v(xcmfb.xrp.n5)={vref} v(xcmfb.xrp.n6)={vref} v(xcmfb.xrp.n7)={vref}
.nodeset v(xcmfb.xrn.n1)={vref} v(xcmfb.xrn.n2)={vref} v(xcmfb.xrn.n3)={vref} v(xcmfb.xrn.n4)={vref} v(xcmfb.xrn.n5)={vref} v(xcmfb.xrn.n6)={vref} v(xcmfb.xrn.n7)={vref}
.nodeset v(xcmfb.xrp.xc1.m)={vref} v(xcmfb.xrp.xc1.n2)={vref} v(xcmfb.xrp.xc1.g)={vref-0.26} v(xcmfb.xrp.xc1.s1)={vref+0.24} v(xcmfb.xrp.xc1.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc1.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc2.m)={vref} v(xcmfb.xrp.xc2.n2)={vref} v(xcmfb.xrp.xc2.g)={vref-0.26} v(xcmfb.xrp.xc2.s1)={vref+0.24} v(xcmfb.xrp.xc2.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc2.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc3.m)={vref} v(xcmfb.xrp.xc3.n2)={vref} v(xcmfb.xrp.xc3.g)={vref-0.26} v(xcmfb.xrp.xc3.s1)={vref+0.24} v(xcmfb.xrp.xc3.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc3.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc4.m)={vref} v(xcmfb.xrp.xc4.n2)={vref} v(xcmfb.xrp.xc4.g)={vref-0.26} v(xcmfb.xrp.xc4.s1)={vref+0.24} v(xcmfb.xrp.xc4.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc4.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc5.m)={vref} v(xcmfb.xrp.xc5.n2)={vref} v(xcmfb.xrp.xc5.g)={vref-0.26} v(xcmfb.xrp.xc5.s1)={vref+0.24} v(xcmfb.xrp.xc5.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc5.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc6.m)={vref} v(xcmfb.xrp.xc6.n2)={vref} v(xcmfb.xrp.xc6.g)={vref-0.26} v(xcmfb.xrp.xc6.s1)={vref+0.24} v(xcmfb.xrp.xc6.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc6.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc7.m)={vref} v(xcmfb.xrp.xc7.n2)={vref} v(xcmfb.xrp.xc7.g)={vref-0.26} v(xcmfb.xrp.xc7.s1)={vref+0.24} v(xcmfb.xrp.xc7.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc7.d1)={vref-0.02}
.nodeset v(xcmfb.xrp.xc8.m)={vref} v(xcmfb.xrp.xc8.n2)={vref} v(xcmfb.xrp.xc8.g)={vref-0.26} v(xcmfb.xrp.xc8.s1)={vref+0.24} v(xcmfb.xrp.xc8.d1x)={0.84-0.58*vdd} v(xcmfb.xrp.xc8.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc1.m)={vref} v(xcmfb.xrn.xc1.n2)={vref} v(xcmfb.xrn.xc1.g)={vref-0.26} v(xcmfb.xrn.xc1.s1)={vref+0.24} v(xcmfb.xrn.xc1.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc1.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc2.m)={vref} v(xcmfb.xrn.xc2.n2)={vref} v(xcmfb.xrn.xc2.g)={vref-0.26} v(xcmfb.xrn.xc2.s1)={vref+0.24} v(xcmfb.xrn.xc2.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc2.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc3.m)={vref} v(xcmfb.xrn.xc3.n2)={vref} v(xcmfb.xrn.xc3.g)={vref-0.26} v(xcmfb.xrn.xc3.s1)={vref+0.24} v(xcmfb.xrn.xc3.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc3.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc4.m)={vref} v(xcmfb.xrn.xc4.n2)={vref} v(xcmfb.xrn.xc4.g)={vref-0.26} v(xcmfb.xrn.xc4.s1)={vref+0.24} v(xcmfb.xrn.xc4.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc4.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc5.m)={vref} v(xcmfb.xrn.xc5.n2)={vref} v(xcmfb.xrn.xc5.g)={vref-0.26} v(xcmfb.xrn.xc5.s1)={vref+0.24} v(xcmfb.xrn.xc5.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc5.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc6.m)={vref} v(xcmfb.xrn.xc6.n2)={vref} v(xcmfb.xrn.xc6.g)={vref-0.26} v(xcmfb.xrn.xc6.s1)={vref+0.24} v(xcmfb.xrn.xc6.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc6.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc7.m)={vref} v(xcmfb.xrn.xc7.n2)={vref} v(xcmfb.xrn.xc7.g)={vref-0.26} v(xcmfb.xrn.xc7.s1)={vref+0.24} v(xcmfb.xrn.xc7.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc7.d1)={vref-0.02}
.nodeset v(xcmfb.xrn.xc8.m)={vref} v(xcmfb.xrn.xc8.n2)={vref} v(xcmfb.xrn.xc8.g)={vref-0.26} v(xcmfb.xrn.xc8.s1)={vref+0.24} v(xcmfb.xrn.xc8.d1x)={0.84-0.58*vdd} v(xcmfb.xrn.xc8.d1)={vref-0.02}
