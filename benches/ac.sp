ac gain and bandwidth
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc dc 0 ac 0.5
vsign sign vrefsrc dc 0 ac -0.5
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
ac dec 40 0.01 1meg
let gain = db(v(outp) - v(outn))
let phase_deg = 180 / pi * cph(v(outp) - v(outn))
wrdata ac.dat gain phase_deg
meas ac gain_db find gain at=1k
let edge = gain_db - 3
meas ac fhigh_hz when gain=edge fall=last
meas ac flow_hz when gain=edge rise=1
echo "gain_db = $&gain_db"
echo "fhigh_hz = $&fhigh_hz"
echo "flow_hz = $&flow_hz"

* INPUT IMPEDANCE
* Differential, at the IP's pins behind the electrodes. Every electrode is a
* series element, so its source's current is the pin's own. The capacitance
* is the series one that gives the same reactance.
let pin_current = (i(vsign) - i(vsigp)) / 2
let zin = (v(xfe.inp) - v(xfe.inn)) / pin_current
let zin_magnitude = mag(zin) / 1e6
let zin_capacitance = -1e12 / (2 * pi * real(frequency) * imag(zin))
meas ac zin_mohm find zin_magnitude at=1k
meas ac zin_50hz_mohm find zin_magnitude at=50
meas ac cin_pf find zin_capacitance at=1k
meas ac cin_50hz_pf find zin_capacitance at=50
echo "zin_mohm = $&zin_mohm"
echo "zin_50hz_mohm = $&zin_50hz_mohm"
echo "cin_pf = $&cin_pf"
echo "cin_50hz_pf = $&cin_50hz_pf"
.endc
.end
