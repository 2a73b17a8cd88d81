model noise in the noise testbench's conditions, electrodes noiseless
* The model testbench adds the corner, the model and its frontend in front of this deck.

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
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
echo "gain_1k = $&gain"
* The dec sweep stops at 7079.46 Hz; a lin sweep adds the band to 7.2 kHz.
noise v(outp, outn) vsigp dec 20 1 7.2k 1
set band_plot = $curplot
setplot previous
wrdata noise.dat onoise_spectrum
noise v(outp, outn) vsigp lin 5 7079.458 7200 1
let whole = sqrt({$band_plot}.onoise_total^2 + onoise_total^2)
echo "onoise_total = $&whole"
.endc
.end
