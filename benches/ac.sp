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
.endc
.end
