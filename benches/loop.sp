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
.include block_guesses.sp
.nodeset v(oyp)={vref} v(oyn)={vref}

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
