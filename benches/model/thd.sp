model thd at one output amplitude and frequency, settle low
* The sweep adds the corner, the card, the model and its frontend in front of
* this deck, with .param frequency and sine_start and the control variables
* output_peak (differential output peak in V), frequency, step and stop.

.option method=gear reltol=1e-5
.param amplitude=0

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsettle settle 0 0

* DIFFERENTIAL SINE FROM SINE_START
* A sine rather than a cosine, so the electrodes see no step at the start.
vsigp sigp sigpt dc 0 ac 0.5
vsign sign signt dc 0 ac -0.5
bsigp sigpt vrefsrc v = time >= sine_start ? amplitude / 2 * sin(2 * pi * frequency * (time - sine_start)) : 0
bsign signt vrefsrc v = time >= sine_start ? -amplitude / 2 * sin(2 * pi * frequency * (time - sine_start)) : 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac lin 1 $frequency $frequency
let gain = mag(v(outp) - v(outn))
let drive = $output_peak / gain
echo "gain = $&gain"
echo "drive_v = $&drive"
alterparam amplitude=$&drive
reset
tran $step $stop 0 $step
wrdata thd.dat v(outp) v(outn)
.endc
.end
