conductance of the two feedback strings at 50 Hz
.include ../circuits/fbnet.sp

vdd vdd 0 {vdd}
vref vref 0 {vref}
vsettle settle 0 0
ipr ipr 0 0.25u
idly idly 0 0.25u

* ENDS HELD AT VREF
* Each string runs from its output end at vref to a source at vref, so its
* current is its own and the real part of the admittance is its conductance.
vxp xp vref dc 0 ac 1
vxn xn vref dc 0 ac 1
xfbnet vref vref xp xn vref vref vref settle early earlyb vprp ipr idly vdd 0 fbnet

.control
ac lin 1 50 50
let gp = real(-i(vxp))
let gn = real(-i(vxn))
let string_p_ns = gp * 1e9
let string_n_ns = gn * 1e9
let string_mismatch_pct = abs(gp - gn) / (gp + gn) * 200
echo "string_p_ns = $&string_p_ns"
echo "string_n_ns = $&string_n_ns"
echo "string_mismatch_pct = $&string_mismatch_pct"
.endc
.end
