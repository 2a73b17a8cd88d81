noise floor of the low-frequency corner with ideal feedback elements
.include ../circuits/fbnet.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/bias.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc dc 0 ac 0.5
vsign sign vrefsrc dc 0 ac -0.5
vsettle settle 0 0
xelectp sigp inp electrode
xelectn sign inn electrode
rref vrefsrc vref 1k
ibias vdd ibias 1u
cloadp outp 0 2p
cloadn outn 0 2p

* AMPLIFIER WITH IDEAL FEEDBACK ELEMENTS
* The feedback network's output ports are left floating, so its C2,
* pseudo-resistors and C2 gates hang from xp and xn with no return, while C1,
* the vref gates and the biases stay. The kit's C2 units go back in beside a
* resistor that sets f_L and an inductor that carries the pair's gate current
* at DC with no drop and no noise. The inductor's own corner sits 1000 times
* under f_L.
.param rfloor=8e9 lfloor=1.3e12
xfbnet inp inn xp xn floatn floatp vref settle early earlyb vprp ipr idly vdd 0 fbnet
xota xp xn outp outn cmc vbp vcp vdd 0 ota
xcmfb outp outn vref cmc ibias vprp early vdd 0 cmfb
xbias ibias vbp vcn vcp ipr idly vdd 0 bias
cw_xp xp 0 10f
cw_xn xn 0 10f
xc2p1 xp outn cap_cmim w=36.5u l=36.5u
xc2p2 xp outn cap_cmim w=36.5u l=36.5u
xc2n1 xn outp cap_cmim w=36.5u l=36.5u
xc2n2 xn outp cap_cmim w=36.5u l=36.5u
rfp outn xp {rfloor}
rfn outp xn {rfloor}
lfp outn xp {lfloor}
lfn outp xn {lfloor}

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

.control
set wr_singlescale
set wr_vecnames

* TARGET CORNERS
* R = 1 / (2 pi f C2) with C2 = 4 pF
foreach target 1 2 3 5 7 10 20 30 50
  let r = 1 / (2 * pi * $target * 4e-12)
  let l = r * 1000 / (2 * pi * $target)
  alterparam rfloor = $&r
  alterparam lfloor = $&l
  reset

  ac dec 40 0.01 1meg
  let gain = db(v(outp) - v(outn))
  meas ac gain_db find gain at=1k
  let edge = gain_db - 3
  meas ac flow_hz when gain=edge rise=1
  let midband = 10^(gain_db / 20)
  set ac_plot = $curplot
  set flow = "$&flow_hz"

  noise v(outp, outn) vsigp dec 20 1 7.2k 1
  set band_plot = $curplot
  noise v(outp, outn) vsigp lin 5 7079.458 7200 1
  let noise_uvrms = sqrt({$band_plot}.onoise_total^2 + onoise_total^2) / {$ac_plot}.midband * 1e6
  echo "flow_{$target}hz_hz = $flow"
  echo "noise_{$target}hz_uvrms = $&noise_uvrms"
end

* GATE CURRENT CARRIED BY THE INDUCTORS
op
let pair_ig_pa = @lfp[i] * 1e12
echo "pair_ig_pa = $&pair_ig_pa"
.endc
.end
