recovery from stimulation artifacts, with settle low and blanked by settle
.include ../circuits/kagbioamp.sp
.include frontend.sp
* The pseudo-resistors carry pA, so the current tolerance sits below that.
* 1e15 Ohm from each node to ground (under 1 fA) and a tighter truncation
* error (trtol=1) carried 90 mismatch samples of startup through the settle
* edges, where the default step control failed about one in 30.
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15 trtol=1

* SUPPLY RAMP AND SETTLE RELEASE AT 100 US
* settle is asserted again from 29.7 to 29.9 ms to blank the last pulse.
vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vref vrefsrc 0 {vref}
vsettle settlesrc 0 dc 0 pwl(0 0 20u {vdd} 100u {vdd} 101u 0 29.7m 0 29.701m {vdd} 29.9m {vdd} 29.901m 0)
rsettle settlesrc settle 1k

* DIFFERENTIAL PULSES OF 100 US
* 2 mV at 1.5 ms (100 mV at each output) gives the linear decay, 20 mV at
* 5.5 ms and 100 mV at 17.6 ms overload the outputs with settle low, and
* 100 mV at 29.75 ms is blanked. The windows after the overloads last 12 ms,
* 3.5 high-pass time constants at tt, the slowest corner.
vartifact artifact 0 pwl(0 0
+ 1.5m 0 1.501m 2m 1.6m 2m 1.601m 0
+ 5.5m 0 5.501m 20m 5.6m 20m 5.601m 0
+ 17.6m 0 17.601m 100m 17.7m 100m 17.701m 0
+ 29.75m 0 29.751m 100m 29.85m 100m 29.851m 0)
bsigp sigp vrefsrc v = v(artifact) / 2
bsign sign vrefsrc v = -v(artifact) / 2
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
* Power-up from zero, so the run starts with every node at 0 V.
tran 1u 31.2m 0 5u uic
* Steps at the settle edges reach the tenth digit of a time near 30 ms, and
* two equal times would stop the post step.
set numdgt=15
wrdata artifact.dat v(outp) v(outn) v(xfe.vref) v(sigp) v(sign) v(settle)
.endc
.end
