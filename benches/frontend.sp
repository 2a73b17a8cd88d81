.include electrode.sp

.subckt frontend sigp sign outp outn settle vdd vrefsrc noisy=0
xelectp sigp inp electrode noisy={noisy}
xelectn sign inn electrode noisy={noisy}
rref vrefsrc vref 1k
ibias vdd ibias 1u
xamp inp inn outp outn vref ibias settle vdd 0 kagbioamp vsupply={vdd}
cloadp outp 0 2p
cloadn outn 0 2p

* OPERATING POINT GUESSES
* The IP carries its own guesses, scaled here to the corner's supply, and
* the extracted CMFB's sense cells take theirs from this file.
.include cmfb_guesses.sp
.ends frontend
