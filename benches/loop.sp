differential and common-mode loop gain by two injections at the ota outputs
.include ../circuits/fbnet.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/bias.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsettle settle 0 0
xelectp vrefsrc inp electrode
xelectn vrefsrc inn electrode
rref vrefsrc vref 1k
ibias vdd ibias 1u
cloadp outp 0 2p
cloadn outn 0 2p

* AMPLIFIER WITH ITS OTA OUTPUTS BROKEN
* Same wiring as kagbioamp; the ota drives oyp and oyn, and the rest of the
* circuit sees outp and outn across the injection sources.
xfbnet inp inn xp xn outp outn vref settle early earlyb vprp ipr idly vdd 0 fbnet
xota xp xn oyp oyn cmc vbp vcp vdd 0 ota
xcmfb outp outn vref cmc ibias vprp early vdd 0 cmfb
xbias ibias vbp vcn vcp ipr idly vdd 0 bias
cw_xp xp 0 10f
cw_xn xn 0 10f
vinjp oyp outp dc 0 ac 0
vinjn oyn outn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* OPERATING POINT GUESSES
* The same starting values as the amplifier in frontend.sp, so the first
* Newton step stays within the rails.
.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45}
.nodeset v(vbp)={vdd-0.5} v(ipr)={vdd-0.45} v(idly)={vdd-0.5}
.nodeset v(xfbnet.vprn)={0.2} v(vprp)={vdd-0.4}
.nodeset v(xbias.refn)={0.2} v(xbias.mirp)={0.2} v(xbias.refp)={vdd-0.2}
.nodeset v(xota.ps)={vdd-0.2} v(xota.tn)={vdd-0.2} v(xota.tp)={vdd-0.2}
.nodeset v(xota.fn)={0.14} v(xota.fp)={0.14}
.nodeset v(xota.vbs)={0.27} v(xota.vcs)={0.36} v(xota.sref)={0.13}
.nodeset v(xota.sf)={vdd-0.22} v(xota.cf)={vdd-0.22}
.nodeset v(outp)={vref} v(outn)={vref} v(oyp)={vref} v(oyn)={vref}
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

.control
* DIFFERENTIAL LOOP
alter vinjp acmag = 0.5
alter vinjn acmag = -0.5
ac dec 20 10 100meg
let tv = -(v(oyp) - v(oyn)) / (v(outp) - v(outn))
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 20 10 100meg
let is = i(vinjp) - i(vinjn)
let ti = -is / (1 + is)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac dm_low_phase find phase at=100
meas ac dm_low_gain find magnitude at=100
meas ac dm_cross when magnitude=1 fall=last
meas ac dm_phase find phase at=dm_cross
let dm_sign = (abs(dm_low_phase) lt 90) * (dm_low_gain gt 1)
echo "dm_negative = $&dm_sign"
if dm_sign gt 0
  let pm_diff_deg = 180 + dm_phase
  let fc_diff_khz = dm_cross / 1e3
  echo "pm_diff_deg = $&pm_diff_deg"
  echo "fc_diff_khz = $&fc_diff_khz"
end

* COMMON-MODE LOOP
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
ac dec 20 10 100meg
let tv = -(v(oyp) + v(oyn)) / (v(outp) + v(outn))
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
ac dec 20 10 100meg
let is = i(vinjp) + i(vinjn)
let ti = -is / (1 + is)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let magnitude = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac cm_low_phase find phase at=100
meas ac cm_low_gain find magnitude at=100
meas ac cm_cross when magnitude=1 fall=last
meas ac cm_phase find phase at=cm_cross
let cm_sign = (abs(cm_low_phase) lt 90) * (cm_low_gain gt 1)
echo "cm_negative = $&cm_sign"
if cm_sign gt 0
  let pm_cm_deg = 180 + cm_phase
  let fc_cm_khz = cm_cross / 1e3
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "fc_cm_khz = $&fc_cm_khz"
end
.endc
.end
