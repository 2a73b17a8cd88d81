amplifier gain in the ac testbench's conditions, for the transistors and for the model
* The model testbench adds the corner, the amplifier and its frontend in front of this deck.

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc dc 0 ac 0.5
vsign sign vrefsrc dc 0 ac -0.5
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 0.01 1meg
let gain = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
wrdata gain.dat gain phase
meas ac midband find gain at=1k
let edge = midband - 3
meas ac upper when gain=edge fall=last
meas ac lower when gain=edge rise=1
echo "gain_db = $&midband"
echo "fhigh_hz = $&upper"
echo "flow_hz = $&lower"
.endc
.end
