common-mode shift under 0.1 uA of common-mode current
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc 0
vsign sign vrefsrc 0
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend
iextrap outp 0 0
iextran outn 0 0

.control
op
let before = (v(outp) + v(outn)) / 2
alter iextrap dc = 0.1u
alter iextran dc = 0.1u
op
let after = (v(outp) + v(outn)) / 2
let cm_shift_mv = abs(after - op1.before) * 1e3
echo "cm_shift_mv = $&cm_shift_mv"
.endc
.end
