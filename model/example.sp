kagbioamp model, midband gain at the typical corner
* Run with ngspice -b -D kagbioamp_osdi=PATH example.sp, where PATH is the
* compiled model (build/model/kagbioamp.osdi after make model).
.include cards/kagbioamp_tt.sp
.include kagbioamp.sp

* SUPPLIES AND BIAS
vdd vdd 0 1.2
vref vref 0 0.54
ibias vdd ibias 1u
vsettle settle 0 0

* DIFFERENTIAL INPUT AND LOADS
vinp inp vref dc 0 ac 0.5
vinn inn vref dc 0 ac -0.5
xrecorder inp inn outp outn vref ibias settle vdd 0 kagbioamp
cloadp outp 0 2p
cloadn outn 0 2p

.control
pre_osdi $kagbioamp_osdi
ac dec 20 1 100k
let gain = db(v(outp) - v(outn))
meas ac midband find gain at=1k
echo "gain_db = $&midband"
.endc
.end
