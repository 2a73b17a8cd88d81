inputs' DC shift under a full-scale signal
.include ../circuits/kagbioamp.sp
.include frontend.sp
* The pseudo-resistors carry pA, so the current tolerance sits below that.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15

* The inputs' common mode moves with the pseudo-resistor against C1 and C2,
* about 1.7 s at slow_cold, so the run lasts five of those. At 40 steps a
* period it takes about an hour on one core, so the signal stays at 1 kHz.
.param amplitude=0
.param frequency=1k start=5m stop=8.505
.csparam frequency=frequency start=start stop=stop

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsettle settle 0 0

* DIFFERENTIAL SINE FROM START
vsigp sigp sigpt dc 0 ac 0.5
vsign sign signt dc 0 ac -0.5
bsigp sigpt vrefsrc v = time >= start ? amplitude / 2 * sin(2 * pi * frequency * (time - start)) : 0
bsign signt vrefsrc v = time >= start ? -amplitude / 2 * sin(2 * pi * frequency * (time - start)) : 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set num_threads=1

* DRIVE FOR 800 MVPP AT THE OUTPUTS
ac lin 1 $&frequency $&frequency
let gain = mag(v(outp) - v(outn))
let drive = 0.4 / gain
alterparam amplitude=$&drive
reset
let drive_uv = 2 * drive * 1e6
echo "input_uvpp = $&drive_uv"

* TRANSIENT FROM THE OPERATING POINT
save v(outp) v(outn) v(xfe.xamp.xp) v(xfe.xamp.xn) @n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vds] @n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vdss]
let period = 1 / frequency
let step = period / 40
tran $&step $&stop 0 $&step

* QUIET LEVEL AND THE LAST TEN PERIODS
let period = 1 / frequency
let quiet_from = start - 4m
let last_from = stop - 10 * period
let mid_from = (start + stop) / 2 - 10 * period
let mid_to = (start + stop) / 2
meas tran xp_quiet avg v(xfe.xamp.xp) from=$&quiet_from to=$&start
meas tran xn_quiet avg v(xfe.xamp.xn) from=$&quiet_from to=$&start
meas tran xp_last avg v(xfe.xamp.xp) from=$&last_from to=$&stop
meas tran xn_last avg v(xfe.xamp.xn) from=$&last_from to=$&stop
meas tran xp_mid avg v(xfe.xamp.xp) from=$&mid_from to=$&mid_to
meas tran xn_mid avg v(xfe.xamp.xn) from=$&mid_from to=$&mid_to
let dropp = v(xfe.xamp.xp) - v(outn)
let dropn = v(xfe.xamp.xn) - v(outp)
meas tran dropp_last avg dropp from=$&last_from to=$&stop
meas tran dropn_last avg dropn from=$&last_from to=$&stop
let xp_shift_mv = (xp_last - xp_quiet) * 1e3
let xn_shift_mv = (xn_last - xn_quiet) * 1e3
let xp_shift_half_mv = (xp_mid - xp_quiet) * 1e3
let xn_shift_half_mv = (xn_mid - xn_quiet) * 1e3
let xp_drop_signal_mv = abs(dropp_last) * 1e3
let xn_drop_signal_mv = abs(dropn_last) * 1e3
echo "xp_shift_mv = $&xp_shift_mv"
echo "xn_shift_mv = $&xn_shift_mv"
echo "xp_shift_half_mv = $&xp_shift_half_mv"
echo "xn_shift_half_mv = $&xn_shift_half_mv"
echo "xp_drop_signal_mv = $&xp_drop_signal_mv"
echo "xn_drop_signal_mv = $&xn_drop_signal_mv"

* OUTPUT COMMON MODE
* The thd testbench sees only the first few ms of this drift, so the long
* run gives the settled shift and the whole excursion from the quiet level.
let cm = (v(outp) + v(outn)) / 2
meas tran cm_quiet avg cm from=$&quiet_from to=$&start
meas tran cm_last avg cm from=$&last_from to=$&stop
meas tran cm_mid avg cm from=$&mid_from to=$&mid_to
meas tran cm_low min cm from=$&start to=$&stop
meas tran cm_high max cm from=$&start to=$&stop
let cm_shift_mv = abs(cm_last - cm_quiet) * 1e3
let cm_shift_half_mv = abs(cm_mid - cm_quiet) * 1e3
let cm_top = (cm_high gt cm_quiet) * cm_high + (cm_high le cm_quiet) * cm_quiet
let cm_bottom = (cm_low lt cm_quiet) * cm_low + (cm_low ge cm_quiet) * cm_quiet
let cm_long_mvpp = (cm_top - cm_bottom) * 1e3
echo "cm_shift_mv = $&cm_shift_mv"
echo "cm_shift_half_mv = $&cm_shift_half_mv"
echo "cm_long_mvpp = $&cm_long_mvpp"

* TAIL MARGIN OVER ITS SATURATION VOLTAGE
let margin = abs(@n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vds]) - abs(@n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vdss])
let tail_from = stop - period
meas tran margin_quiet avg margin from=$&quiet_from to=$&start
meas tran margin_last min margin from=$&tail_from to=$&stop
let tail_margin_quiet_mv = margin_quiet * 1e3
let tail_margin_mv = margin_last * 1e3
echo "tail_margin_quiet_mv = $&tail_margin_quiet_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
