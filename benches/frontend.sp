.subckt electrode site pin noisy=0
rseries site layer 10k noisy={noisy}
cdouble layer pin 10n
rdouble layer pin 10meg noisy={noisy}
.ends electrode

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
.nodeset v(xamp.vprn)={0.2} v(xamp.vprc)={0.35} v(xamp.vprp)={vdd-0.4}
.nodeset v(xamp.xbias.refn)={0.2} v(xamp.xbias.mirp)={0.2} v(xamp.xbias.refp)={vdd-0.2}
.nodeset v(xamp.xfbnet.kc1)={0.05} v(xamp.xfbnet.kc2)={0.02}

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
.nodeset v(xamp.xfbnet.xprp.xc1.m)={vref} v(xamp.xfbnet.xprp.xc1.n2)={vref} v(xamp.xfbnet.xprp.xc1.g)={vref-0.27} v(xamp.xfbnet.xprp.xc1.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc1.k)={0.16}
.nodeset v(xamp.xfbnet.xprp.xc2.m)={vref} v(xamp.xfbnet.xprp.xc2.n2)={vref} v(xamp.xfbnet.xprp.xc2.g)={vref-0.27} v(xamp.xfbnet.xprp.xc2.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc2.k)={0.16}
.nodeset v(xamp.xfbnet.xprp.xc3.m)={vref} v(xamp.xfbnet.xprp.xc3.n2)={vref} v(xamp.xfbnet.xprp.xc3.g)={vref-0.27} v(xamp.xfbnet.xprp.xc3.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc3.k)={0.16}
.nodeset v(xamp.xfbnet.xprp.xc4.m)={vref} v(xamp.xfbnet.xprp.xc4.n2)={vref} v(xamp.xfbnet.xprp.xc4.g)={vref-0.27} v(xamp.xfbnet.xprp.xc4.s1)={vref+0.24} v(xamp.xfbnet.xprp.xc4.k)={0.16}
.nodeset v(xamp.xfbnet.xprn.xc1.m)={vref} v(xamp.xfbnet.xprn.xc1.n2)={vref} v(xamp.xfbnet.xprn.xc1.g)={vref-0.27} v(xamp.xfbnet.xprn.xc1.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc1.k)={0.16}
.nodeset v(xamp.xfbnet.xprn.xc2.m)={vref} v(xamp.xfbnet.xprn.xc2.n2)={vref} v(xamp.xfbnet.xprn.xc2.g)={vref-0.27} v(xamp.xfbnet.xprn.xc2.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc2.k)={0.16}
.nodeset v(xamp.xfbnet.xprn.xc3.m)={vref} v(xamp.xfbnet.xprn.xc3.n2)={vref} v(xamp.xfbnet.xprn.xc3.g)={vref-0.27} v(xamp.xfbnet.xprn.xc3.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc3.k)={0.16}
.nodeset v(xamp.xfbnet.xprn.xc4.m)={vref} v(xamp.xfbnet.xprn.xc4.n2)={vref} v(xamp.xfbnet.xprn.xc4.g)={vref-0.27} v(xamp.xfbnet.xprn.xc4.s1)={vref+0.24} v(xamp.xfbnet.xprn.xc4.k)={0.16}

* sense strings
* Literal values at the typical vref: ngspice skips a guess on a missing node
* only when its value needs no substitution, and the extracted CMFB names
* its inner nodes xrp_xc1_m where the schematic has xrp.xc1.m, so each guess
* is given in both spellings and one of them is skipped.
.nodeset v(xamp.xcmfb.xrp.n1)=0.54 v(xamp.xcmfb.xrp.n2)=0.54 v(xamp.xcmfb.xrp.n3)=0.54 v(xamp.xcmfb.xrp.n4)=0.54 v(xamp.xcmfb.xrp.n5)=0.54 v(xamp.xcmfb.xrp.n6)=0.54 v(xamp.xcmfb.xrp.n7)=0.54
.nodeset v(xamp.xcmfb.xrn.n1)=0.54 v(xamp.xcmfb.xrn.n2)=0.54 v(xamp.xcmfb.xrn.n3)=0.54 v(xamp.xcmfb.xrn.n4)=0.54 v(xamp.xcmfb.xrn.n5)=0.54 v(xamp.xcmfb.xrn.n6)=0.54 v(xamp.xcmfb.xrn.n7)=0.54
.nodeset v(xamp.xcmfb.xrp.xc1.m)=0.54 v(xamp.xcmfb.xrp.xc1.n2)=0.54 v(xamp.xcmfb.xrp.xc1.g)=0.28 v(xamp.xcmfb.xrp.xc1.s1)=0.78 v(xamp.xcmfb.xrp.xc1.k)=0.16 v(xamp.xcmfb.xrp.xc1.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc2.m)=0.54 v(xamp.xcmfb.xrp.xc2.n2)=0.54 v(xamp.xcmfb.xrp.xc2.g)=0.28 v(xamp.xcmfb.xrp.xc2.s1)=0.78 v(xamp.xcmfb.xrp.xc2.k)=0.16 v(xamp.xcmfb.xrp.xc2.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc3.m)=0.54 v(xamp.xcmfb.xrp.xc3.n2)=0.54 v(xamp.xcmfb.xrp.xc3.g)=0.28 v(xamp.xcmfb.xrp.xc3.s1)=0.78 v(xamp.xcmfb.xrp.xc3.k)=0.16 v(xamp.xcmfb.xrp.xc3.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc4.m)=0.54 v(xamp.xcmfb.xrp.xc4.n2)=0.54 v(xamp.xcmfb.xrp.xc4.g)=0.28 v(xamp.xcmfb.xrp.xc4.s1)=0.78 v(xamp.xcmfb.xrp.xc4.k)=0.16 v(xamp.xcmfb.xrp.xc4.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc5.m)=0.54 v(xamp.xcmfb.xrp.xc5.n2)=0.54 v(xamp.xcmfb.xrp.xc5.g)=0.28 v(xamp.xcmfb.xrp.xc5.s1)=0.78 v(xamp.xcmfb.xrp.xc5.k)=0.16 v(xamp.xcmfb.xrp.xc5.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc6.m)=0.54 v(xamp.xcmfb.xrp.xc6.n2)=0.54 v(xamp.xcmfb.xrp.xc6.g)=0.28 v(xamp.xcmfb.xrp.xc6.s1)=0.78 v(xamp.xcmfb.xrp.xc6.k)=0.16 v(xamp.xcmfb.xrp.xc6.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc7.m)=0.54 v(xamp.xcmfb.xrp.xc7.n2)=0.54 v(xamp.xcmfb.xrp.xc7.g)=0.28 v(xamp.xcmfb.xrp.xc7.s1)=0.78 v(xamp.xcmfb.xrp.xc7.k)=0.16 v(xamp.xcmfb.xrp.xc7.d1)=0.52
.nodeset v(xamp.xcmfb.xrp.xc8.m)=0.54 v(xamp.xcmfb.xrp.xc8.n2)=0.54 v(xamp.xcmfb.xrp.xc8.g)=0.28 v(xamp.xcmfb.xrp.xc8.s1)=0.78 v(xamp.xcmfb.xrp.xc8.k)=0.16 v(xamp.xcmfb.xrp.xc8.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc1.m)=0.54 v(xamp.xcmfb.xrn.xc1.n2)=0.54 v(xamp.xcmfb.xrn.xc1.g)=0.28 v(xamp.xcmfb.xrn.xc1.s1)=0.78 v(xamp.xcmfb.xrn.xc1.k)=0.16 v(xamp.xcmfb.xrn.xc1.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc2.m)=0.54 v(xamp.xcmfb.xrn.xc2.n2)=0.54 v(xamp.xcmfb.xrn.xc2.g)=0.28 v(xamp.xcmfb.xrn.xc2.s1)=0.78 v(xamp.xcmfb.xrn.xc2.k)=0.16 v(xamp.xcmfb.xrn.xc2.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc3.m)=0.54 v(xamp.xcmfb.xrn.xc3.n2)=0.54 v(xamp.xcmfb.xrn.xc3.g)=0.28 v(xamp.xcmfb.xrn.xc3.s1)=0.78 v(xamp.xcmfb.xrn.xc3.k)=0.16 v(xamp.xcmfb.xrn.xc3.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc4.m)=0.54 v(xamp.xcmfb.xrn.xc4.n2)=0.54 v(xamp.xcmfb.xrn.xc4.g)=0.28 v(xamp.xcmfb.xrn.xc4.s1)=0.78 v(xamp.xcmfb.xrn.xc4.k)=0.16 v(xamp.xcmfb.xrn.xc4.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc5.m)=0.54 v(xamp.xcmfb.xrn.xc5.n2)=0.54 v(xamp.xcmfb.xrn.xc5.g)=0.28 v(xamp.xcmfb.xrn.xc5.s1)=0.78 v(xamp.xcmfb.xrn.xc5.k)=0.16 v(xamp.xcmfb.xrn.xc5.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc6.m)=0.54 v(xamp.xcmfb.xrn.xc6.n2)=0.54 v(xamp.xcmfb.xrn.xc6.g)=0.28 v(xamp.xcmfb.xrn.xc6.s1)=0.78 v(xamp.xcmfb.xrn.xc6.k)=0.16 v(xamp.xcmfb.xrn.xc6.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc7.m)=0.54 v(xamp.xcmfb.xrn.xc7.n2)=0.54 v(xamp.xcmfb.xrn.xc7.g)=0.28 v(xamp.xcmfb.xrn.xc7.s1)=0.78 v(xamp.xcmfb.xrn.xc7.k)=0.16 v(xamp.xcmfb.xrn.xc7.d1)=0.52
.nodeset v(xamp.xcmfb.xrn.xc8.m)=0.54 v(xamp.xcmfb.xrn.xc8.n2)=0.54 v(xamp.xcmfb.xrn.xc8.g)=0.28 v(xamp.xcmfb.xrn.xc8.s1)=0.78 v(xamp.xcmfb.xrn.xc8.k)=0.16 v(xamp.xcmfb.xrn.xc8.d1)=0.52
.nodeset v(xamp.xcmfb.xrp_n1)=0.54 v(xamp.xcmfb.xrp_n2)=0.54 v(xamp.xcmfb.xrp_n3)=0.54 v(xamp.xcmfb.xrp_n4)=0.54 v(xamp.xcmfb.xrp_n5)=0.54 v(xamp.xcmfb.xrp_n6)=0.54 v(xamp.xcmfb.xrp_n7)=0.54
.nodeset v(xamp.xcmfb.xrn_n1)=0.54 v(xamp.xcmfb.xrn_n2)=0.54 v(xamp.xcmfb.xrn_n3)=0.54 v(xamp.xcmfb.xrn_n4)=0.54 v(xamp.xcmfb.xrn_n5)=0.54 v(xamp.xcmfb.xrn_n6)=0.54 v(xamp.xcmfb.xrn_n7)=0.54
.nodeset v(xamp.xcmfb.xrp_xc1_m)=0.54 v(xamp.xcmfb.xrp_xc1_n2)=0.54 v(xamp.xcmfb.xrp_xc1_g)=0.28 v(xamp.xcmfb.xrp_xc1_s1)=0.78 v(xamp.xcmfb.xrp_xc1_k)=0.16 v(xamp.xcmfb.xrp_xc1_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc2_m)=0.54 v(xamp.xcmfb.xrp_xc2_n2)=0.54 v(xamp.xcmfb.xrp_xc2_g)=0.28 v(xamp.xcmfb.xrp_xc2_s1)=0.78 v(xamp.xcmfb.xrp_xc2_k)=0.16 v(xamp.xcmfb.xrp_xc2_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc3_m)=0.54 v(xamp.xcmfb.xrp_xc3_n2)=0.54 v(xamp.xcmfb.xrp_xc3_g)=0.28 v(xamp.xcmfb.xrp_xc3_s1)=0.78 v(xamp.xcmfb.xrp_xc3_k)=0.16 v(xamp.xcmfb.xrp_xc3_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc4_m)=0.54 v(xamp.xcmfb.xrp_xc4_n2)=0.54 v(xamp.xcmfb.xrp_xc4_g)=0.28 v(xamp.xcmfb.xrp_xc4_s1)=0.78 v(xamp.xcmfb.xrp_xc4_k)=0.16 v(xamp.xcmfb.xrp_xc4_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc5_m)=0.54 v(xamp.xcmfb.xrp_xc5_n2)=0.54 v(xamp.xcmfb.xrp_xc5_g)=0.28 v(xamp.xcmfb.xrp_xc5_s1)=0.78 v(xamp.xcmfb.xrp_xc5_k)=0.16 v(xamp.xcmfb.xrp_xc5_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc6_m)=0.54 v(xamp.xcmfb.xrp_xc6_n2)=0.54 v(xamp.xcmfb.xrp_xc6_g)=0.28 v(xamp.xcmfb.xrp_xc6_s1)=0.78 v(xamp.xcmfb.xrp_xc6_k)=0.16 v(xamp.xcmfb.xrp_xc6_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc7_m)=0.54 v(xamp.xcmfb.xrp_xc7_n2)=0.54 v(xamp.xcmfb.xrp_xc7_g)=0.28 v(xamp.xcmfb.xrp_xc7_s1)=0.78 v(xamp.xcmfb.xrp_xc7_k)=0.16 v(xamp.xcmfb.xrp_xc7_d1)=0.52
.nodeset v(xamp.xcmfb.xrp_xc8_m)=0.54 v(xamp.xcmfb.xrp_xc8_n2)=0.54 v(xamp.xcmfb.xrp_xc8_g)=0.28 v(xamp.xcmfb.xrp_xc8_s1)=0.78 v(xamp.xcmfb.xrp_xc8_k)=0.16 v(xamp.xcmfb.xrp_xc8_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc1_m)=0.54 v(xamp.xcmfb.xrn_xc1_n2)=0.54 v(xamp.xcmfb.xrn_xc1_g)=0.28 v(xamp.xcmfb.xrn_xc1_s1)=0.78 v(xamp.xcmfb.xrn_xc1_k)=0.16 v(xamp.xcmfb.xrn_xc1_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc2_m)=0.54 v(xamp.xcmfb.xrn_xc2_n2)=0.54 v(xamp.xcmfb.xrn_xc2_g)=0.28 v(xamp.xcmfb.xrn_xc2_s1)=0.78 v(xamp.xcmfb.xrn_xc2_k)=0.16 v(xamp.xcmfb.xrn_xc2_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc3_m)=0.54 v(xamp.xcmfb.xrn_xc3_n2)=0.54 v(xamp.xcmfb.xrn_xc3_g)=0.28 v(xamp.xcmfb.xrn_xc3_s1)=0.78 v(xamp.xcmfb.xrn_xc3_k)=0.16 v(xamp.xcmfb.xrn_xc3_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc4_m)=0.54 v(xamp.xcmfb.xrn_xc4_n2)=0.54 v(xamp.xcmfb.xrn_xc4_g)=0.28 v(xamp.xcmfb.xrn_xc4_s1)=0.78 v(xamp.xcmfb.xrn_xc4_k)=0.16 v(xamp.xcmfb.xrn_xc4_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc5_m)=0.54 v(xamp.xcmfb.xrn_xc5_n2)=0.54 v(xamp.xcmfb.xrn_xc5_g)=0.28 v(xamp.xcmfb.xrn_xc5_s1)=0.78 v(xamp.xcmfb.xrn_xc5_k)=0.16 v(xamp.xcmfb.xrn_xc5_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc6_m)=0.54 v(xamp.xcmfb.xrn_xc6_n2)=0.54 v(xamp.xcmfb.xrn_xc6_g)=0.28 v(xamp.xcmfb.xrn_xc6_s1)=0.78 v(xamp.xcmfb.xrn_xc6_k)=0.16 v(xamp.xcmfb.xrn_xc6_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc7_m)=0.54 v(xamp.xcmfb.xrn_xc7_n2)=0.54 v(xamp.xcmfb.xrn_xc7_g)=0.28 v(xamp.xcmfb.xrn_xc7_s1)=0.78 v(xamp.xcmfb.xrn_xc7_k)=0.16 v(xamp.xcmfb.xrn_xc7_d1)=0.52
.nodeset v(xamp.xcmfb.xrn_xc8_m)=0.54 v(xamp.xcmfb.xrn_xc8_n2)=0.54 v(xamp.xcmfb.xrn_xc8_g)=0.28 v(xamp.xcmfb.xrn_xc8_s1)=0.78 v(xamp.xcmfb.xrn_xc8_k)=0.16 v(xamp.xcmfb.xrn_xc8_d1)=0.52
.ends frontend

