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
* The dec sweep stops on its last whole step, 10^(77/20) = 7079.46 Hz, so a
* short lin sweep adds the band up to 7.2 kHz.
noise v(outp, outn) vsigp dec 20 1 7.2k 1
set band_plot = $curplot
print all > noise_devices.txt
noise v(outp, outn) vsigp lin 5 7079.458 7200 1
set top_plot = $curplot
let amplifier = sqrt({$band_plot}.onoise_total^2 + {$top_plot}.onoise_total^2) / ac1.gain
set amplifier_plot = $curplot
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
set band_plot = $curplot
noise v(outp, outn) vsigp lin 5 7079.458 7200 1
let total = sqrt({$band_plot}.onoise_total^2 + onoise_total^2) / ac1.gain
let with_electrode = total * 1e6
let electrode = sqrt(total^2 - {$amplifier_plot}.amplifier^2) * 1e6
echo "noise_with_electrode_uvrms = $&with_electrode"
echo "noise_electrode_uvrms = $&electrode"
.endc
.end
