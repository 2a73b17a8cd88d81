cmrr at 1 kHz
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc dc 0 ac 0.5
vsign sign vrefsrc dc 0 ac -0.5
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))

alter vsign acmag = 0.5
ac lin 1 1k 1k
let common = mag(v(outp) - v(outn)) / 0.5

let ratio = 20 * log10(ac1.differential / common)
echo "cmrr_db = $&ratio"
.endc
.end
