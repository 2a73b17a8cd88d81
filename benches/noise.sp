input-referred noise, 1 Hz to 7.2 kHz
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc dc 0 ac 0.5
vsign sign vrefsrc dc 0 ac -0.5
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend noisy=0

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))

* AMPLIFIER ALONE
noise v(outp, outn) vsigp dec 20 1 7.2k 1
print all > noise_devices.txt
let amplifier = noise2.onoise_total / ac1.gain
let noise_uvrms = amplifier * 1e6
echo "noise_uvrms = $&noise_uvrms"

* INPUT-REFERRED DENSITY
* ngspice spaces ac points to end on the stop frequency and noise points by
* whole steps, so the two grids differ. The gain is taken from a finer ac run
* and interpolated onto the noise points, which needs a real frequency scale.
ac dec 80 1 7.2k
let ac_freq = real(frequency)
let ac_gain = mag(v(outp) - v(outn))
setscale ac_freq
set gain_plot = $curplot
setplot noise1
set polydegree = 3
let diff_gain = interpolate({$gain_plot}.ac_gain)
unset polydegree
let onoise = onoise_spectrum
let density = onoise / diff_gain
wrdata noise_density.dat density diff_gain onoise

* WITH ELECTRODE NOISE
alterparam frontend noisy=1
reset
noise v(outp, outn) vsigp dec 20 1 7.2k 1
let total = noise4.onoise_total / ac1.gain
let with_electrode = total * 1e6
let electrode = sqrt(total^2 - noise2.amplifier^2) * 1e6
echo "noise_with_electrode_uvrms = $&with_electrode"
echo "noise_electrode_uvrms = $&electrode"
.endc
.end
