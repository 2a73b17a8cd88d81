cmrr at 1 kHz and 50 Hz
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc dc 0 ac 0.5
vsign sign vrefsrc dc 0 ac -0.5
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
* DIFFERENTIAL
ac lin 1 1k 1k
let differential = mag(v(outp) - v(outn))
ac lin 1 50 50
let differential = mag(v(outp) - v(outn))

* COMMON MODE
alter vsign acmag = 0.5
ac lin 1 1k 1k
let common = mag(v(outp) - v(outn)) / 0.5
ac lin 1 50 50
let common = mag(v(outp) - v(outn)) / 0.5

let cmrr_db = 20 * log10(ac1.differential / ac3.common)
let cmrr_50hz_db = 20 * log10(ac2.differential / ac4.common)
echo "cmrr_db = $&cmrr_db"
echo "cmrr_50hz_db = $&cmrr_50hz_db"
.endc
.end
