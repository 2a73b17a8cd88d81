start-up, settle release and supply current
.include ../circuits/kagbioamp.sp
.include frontend.sp
* The pseudo-resistors carry pA, so the current tolerance sits below that.
* 1e15 Ohm from each node to ground (under 1 fA) and a tighter truncation
* error (trtol=1) carried 90 mismatch samples of startup through the settle
* edges, where the default step control failed about one in 30.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15 trtol=1

* SUPPLY RAMP AND SETTLE RELEASE AT 100 US
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vref vrefsrc 0 {vref}
vsettle settlesrc 0 dc 0 pwl(0 0 20u {vdd} 100u {vdd} 101u 0)
rsettle settlesrc settle 1k
vsigp sigp vrefsrc 0
vsign sign vrefsrc 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
* Power-up from zero, so the run starts with every node at 0 V.
tran 1u 1.6m 0 5u uic
let errp = abs(v(outp) - v(xfe.vref))
let errn = abs(v(outn) - v(xfe.vref))
let diff = abs(v(outp) - v(outn))
meas tran errp_1ms find errp at=1.1m
meas tran errn_1ms find errn at=1.1m
meas tran diff_20us find diff at=120u
meas tran diff_1ms find diff at=1.1m
meas tran idd avg i(vdd) from=1.1m to=1.6m
let settle_mv = ((errp_1ms gt errn_1ms) * errp_1ms + (errp_1ms le errn_1ms) * errn_1ms) * 1e3
let diff_20us_mv = diff_20us * 1e3
let diff_1ms_mv = diff_1ms * 1e3
let supply_ua = abs(idd) * 1e6
echo "settle_mv = $&settle_mv"
echo "diff_20us_mv = $&diff_20us_mv"
echo "diff_1ms_mv = $&diff_1ms_mv"
echo "supply_ua = $&supply_ua"

* RELEASE TIMING
* From settle's falling edge at the pin to the opening of the vref and sense
* gates (early) and of the C2 gates (late), each at half the supply, after
* the supply ramp.
let vhalf = {vdd} / 2
meas tran tsettle when v(settle)=vhalf fall=1 td=50u
meas tran tearly when v(xfe.xamp.early)=vhalf fall=1 td=50u
meas tran tlate when v(xfe.xamp.xfbnet.late)=vhalf fall=1 td=50u
let release_early_us = 1e6 * (tearly - tsettle)
let release_late_us = 1e6 * (tlate - tsettle)
echo "release_early_us = $&release_early_us"
echo "release_late_us = $&release_late_us"
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(outp) v(outn) v(xfe.vref)
.endc
.end
