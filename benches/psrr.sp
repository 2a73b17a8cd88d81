psrr at 1 kHz and 50 Hz
.include ../circuits/kagbioamp.sp
.include frontend.sp

* vref, ibias and the inputs stay quiet while vdd carries the ripple
vdd vdd 0 dc {vdd} ac 0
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

* SUPPLY RIPPLE
alter vsigp acmag = 0
alter vsign acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let supply = mag(v(outp) - v(outn))
let common = mag(v(outp) + v(outn)) / 2
ac lin 1 50 50
let supply = mag(v(outp) - v(outn))
let common = mag(v(outp) + v(outn)) / 2

let psrr_db = 20 * log10(ac1.differential / ac3.supply)
let psrr_50hz_db = 20 * log10(ac2.differential / ac4.supply)
let supply_cm_gain = ac3.common
let supply_cm_gain_50hz = ac4.common
echo "psrr_db = $&psrr_db"
echo "psrr_50hz_db = $&psrr_50hz_db"
echo "supply_cm_gain = $&supply_cm_gain"
echo "supply_cm_gain_50hz = $&supply_cm_gain_50hz"
.endc
.end
