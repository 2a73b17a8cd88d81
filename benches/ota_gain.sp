ota open-loop differential gain with 2 pF loads and a testbench common-mode servo
.include ../circuits/bias.sp
.include ../circuits/ota.sp

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 1u
xbias ibias vbp vcn vcp vdd vdd vdd 0 bias
xota xp xn outp outn cmc vbp vcp vdd 0 ota
cloadp outp 0 2p
cloadn outn 0 2p

* COMMON-MODE SERVO
* Holds the output common mode at vref through cmc, so the branches carry
* their own currents.
* The drive is clamped below vdd, because a servo that can run past the
* rail lets the operating point rest with both outputs at vdd.
bcmc cmc 0 v = max(0.2, min({vdd} - 0.1, {vdd - 0.5} + 50 * ((v(outp) + v(outn)) / 2 - v(vref))))

* DIFFERENTIAL SERVO
* A 1e9 s low-pass feeds the differential output back to the inputs, which
* holds the outputs apart from the rails at DC and opens above 1 uHz.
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
op
let cm_error_mv = abs((v(outp) + v(outn)) / 2 - v(vref)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
ac dec 20 0.1 100meg
let gain = abs(v(outp) - v(outn))
let gain_db = db(gain)
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac unity_hz when gain=1 fall=1
let unity_mhz = unity_hz / 1e6
echo "unity_mhz = $&unity_mhz"
.endc
.end
