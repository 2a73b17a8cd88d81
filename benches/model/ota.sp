model parameters of the OTA: transconductance, output impedance, poles, noise and swing
* The model testbench adds the kit's corner and the cells in front of this deck.

vdd vdd 0 {vdd}
vref vref 0 {vref}
vbiassup biassup 0 {vdd}
ibias biassup ibias 1u
xbias ibias vbp vcn vcp vdd vdd vdd 0 bias
xota xp xn outp outn cmc vbp vcp vdd 0 ota
cloadp outp 0 2p
cloadn outn 0 2p
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* COMMON-MODE SERVO
* Holds the output common mode at vtarget through cmc, clamped below vdd,
* because a servo that can run past the rail lets the operating point rest
* with both outputs at vdd.
vtarget target vref 0
bcmc cmc 0 v = max(0.2, min({vdd} - 0.1, {vdd - 0.5} + 50 * ((v(outp) + v(outn)) / 2 - v(target))))

* DIFFERENTIAL SERVO
* A 1e9 s low-pass holds the outputs apart from the rails at DC and opens
* above 1 uHz, so every ac point is open loop.
ediff diff 0 outp outn 1
rslow diff slow 1e9
cslow slow 0 1
vinp xpa vref dc 0 ac 0.5
vinn xna vref dc 0 ac -0.5
exp xp xpa slow 0 -0.5
exn xn xna slow 0 0.5

.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45} v(vbp)={vdd-0.5}
.nodeset v(xota.ps)={vdd-0.2} v(xota.tn)={vdd-0.2} v(xota.tp)={vdd-0.2}
.nodeset v(xota.fn)={0.14} v(xota.fp)={0.14}
.nodeset v(xota.vbs)={0.27} v(xota.vcs)={0.36} v(xota.sref)={0.13}
.nodeset v(xota.sf)={vdd-0.22} v(xota.cf)={vdd-0.22}
.nodeset v(outp)={vref} v(outn)={vref} v(cmc)={vdd-0.5}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* OPERATING POINT
op
let gate_current = -i(vinp)
let supply_current = -i(vdd)
let cm_error = (v(outp) + v(outn)) / 2 - v(vref)
echo "gate_current = $&gate_current"
echo "supply_current = $&supply_current"
let bias_voltage = v(ibias)
echo "cm_error = $&cm_error"
echo "bias_voltage = $&bias_voltage"

* GAIN
ac dec 20 1 100meg
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
let input_re = real(-i(vinp))
let input_im = imag(-i(vinp))
wrdata ota_gain.dat gain_re gain_im input_re input_im

* OUTPUT IMPEDANCE
* Half an ampere into each output in opposite phase gives the differential
* voltage as the impedance of one side.
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 20 1 100meg
let impedance_re = real(v(outp) - v(outn))
let impedance_im = imag(v(outp) - v(outn))
wrdata ota_impedance.dat impedance_re impedance_im
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5

* NOISE
noise v(outp, outn) vinp dec 10 1 100k
echo "output_noise_total = $&onoise_total"
setplot previous
wrdata ota_noise.dat onoise_spectrum

* SWING
* The gain at 0.1 Hz with both outputs held at one level by the servo gives
* each side's output conductance against that level.
foreach offset -0.40 -0.38 -0.36 -0.34 -0.32 -0.30 -0.28 -0.26 -0.24 -0.22 -0.20 -0.18 -0.16 -0.14 -0.12 -0.10 -0.08 -0.06 -0.04 -0.02 0 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40
  alter vtarget dc = $offset
  op
  let swing_level = (v(outp) + v(outn)) / 2 - v(vref)
  echo "swing_level $&swing_level"
  ac lin 1 0.1 0.1
  let swing_gain = mag(v(outp) - v(outn))
  echo "swing_gain $&swing_gain"
end
.endc
.end
