recovery from stimulation artifacts, with settle low and blanked by settle
.include ../circuits/kagbioamp.sp
.include frontend.sp
* The pseudo-resistors carry pA, so the current tolerance sits below that.
* 1e15 Ohm from each node to ground (under 1 fA) and a tighter truncation
* error (trtol=1) carried 90 mismatch samples of startup through the settle
* edges, where the default step control failed about one in 30.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15 trtol=1

* PULSE SCHEDULE
* The windows scale with the high-pass time constant, which the control
* section measures first and hands over as tau: 1.2 tau for the linear
* decay, then 3.3 tau after each overload, and the run stops 1.4 ms after
* the blanked one.
.param tau=3.4m
.param linear=1.5m
.param small={linear + 1.2 * tau}
.param large={small + 3.3 * tau}
.param blanked={large + 3.3 * tau}

* SUPPLY RAMP AND SETTLE RELEASE AT 100 US
* settle is asserted again from 50 us before the last pulse to 100 us after
* its end to blank it.
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vref vrefsrc 0 {vref}
vsettle settlesrc 0 dc 0 pwl(0 0 20u {vdd} 100u {vdd} 101u 0
+ {blanked - 50u} 0 {blanked - 49u} {vdd} {blanked + 200u} {vdd} {blanked + 201u} 0)
rsettle settlesrc settle 1k

* DIFFERENTIAL PULSES OF 100 US
* 2 mV (100 mV at each output) gives the linear decay, 20 mV and 100 mV
* overload the outputs with settle low, and the last 100 mV is blanked.
vartifact artifact 0 dc 0 ac 1 pwl(0 0
+ {linear} 0 {linear + 1u} 2m {linear + 100u} 2m {linear + 101u} 0
+ {small} 0 {small + 1u} 20m {small + 100u} 20m {small + 101u} 0
+ {large} 0 {large + 1u} 100m {large + 100u} 100m {large + 101u} 0
+ {blanked} 0 {blanked + 1u} 100m {blanked + 100u} 100m {blanked + 101u} 0)
bsigp sigp vrefsrc v = v(artifact) / 2
bsign sign vrefsrc v = -v(artifact) / 2
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
* HIGH-PASS TIME CONSTANT
ac dec 20 0.1 1k
let gain = db(v(outp) - v(outn))
meas ac top max gain
let edge = top - 3
meas ac corner_hz when gain=edge rise=1
let time_constant = 1 / (2 * pi * corner_hz)
alterparam tau = $&time_constant
reset

* Power-up from zero, so the run starts with every node at 0 V.
* The stop time repeats the schedule's sum, linear + 7.8 tau + 1.4 ms.
let stop_time = 1.5m + 7.8 * time_constant + 1.4m
tran 1u $&stop_time 0 5u uic
* Steps at the settle edges reach the tenth digit of a time near 30 ms, and
* two equal times would stop the post step.
set numdgt=15
wrdata artifact.dat v(outp) v(outn) v(xfe.vref) v(sigp) v(sign) v(settle)
.endc
.end
