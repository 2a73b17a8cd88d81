* Linear stand-in for the model's frontend, with a differential gain of 100.
.param vdd=1.2 vref=0.54
.subckt frontend sigp sign outp outn settle vdd vrefsrc
ep outp vrefsrc sigp sign 50
en outn vrefsrc sign sigp 50
cloadp outp 0 2p
cloadn outn 0 2p
.ends frontend
