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

.include block_guesses.sp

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
