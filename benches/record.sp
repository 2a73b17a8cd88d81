spike train recorded from power-up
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

* BIPHASIC SPIKES OF 100 UV, 1 MS LONG, EVERY 2.5 MS FROM 1.5 MS
vspike spike 0 pwl(0 0 1.5m 0 1.6m 100u 1.75m 60u 1.9m -80u 2.2m -20u 2.5m 0 r=1.5m) td=0
bsigp sigp vrefsrc v = v(spike) / 2
bsign sign vrefsrc v = -v(spike) / 2
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
set wr_singlescale
set wr_vecnames
* Power-up from zero, so the run starts with every node at 0 V.
tran 1u 11.5m 0 5u uic
wrdata record.dat v(outp) v(outn) v(sigp) v(sign)
.endc
.end
