thd and common-mode excursion at 800 mVpp differential output, 1 kHz
.include ../circuits/kagbioamp.sp
.include frontend.sp
* The pseudo-resistors carry pA, so the current tolerance sits below that.
* 1e15 Ohm from each node to ground (under 1 fA) and a tighter truncation
* error (trtol=1) carried 90 mismatch samples of startup through the settle
* edges, where the default step control failed about one in 30.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15 trtol=1
.param amplitude=0

* SUPPLY RAMP AND SETTLE RELEASE AT 100 US
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vref vrefsrc 0 {vref}
vsettle settlesrc 0 dc 0 pwl(0 0 20u {vdd} 100u {vdd} 101u 0)
rsettle settlesrc settle 1k

* DIFFERENTIAL COSINE FROM 1.5 MS
vsigp sigp sigpt dc 0 ac 0.5
vsign sign signt dc 0 ac -0.5
bsigp sigpt vrefsrc v = time >= 1.5m ? amplitude / 2 * cos(2 * pi * 1k * (time - 1.5m)) : 0
bsign signt vrefsrc v = time >= 1.5m ? -amplitude / 2 * cos(2 * pi * 1k * (time - 1.5m)) : 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let drive = 0.4 / gain
alterparam amplitude=$&drive
reset
let drive_uv = 2 * drive * 1e6
echo "input_uvpp = $&drive_uv"
* Power-up from zero, so the run starts with every node at 0 V.
tran 1u 9.5m 0 5u uic
wrdata thd.dat v(outp) v(outn)
.endc
.end
