.subckt electrode site pin noisy=0
rseries site layer 10k noisy={noisy}
cdouble layer pin 10n
rdouble layer pin 10meg noisy={noisy}
.ends electrode

.subckt frontend sigp sign outp outn settle vdd vrefsrc noisy=0
xelectp sigp inp electrode noisy={noisy}
xelectn sign inn electrode noisy={noisy}
rref vrefsrc vref 1k
ibias vdd ibias 1u
xamp inp inn outp outn vref ibias settle vdd 0 kagbioamp
cloadp outp 0 2p
cloadn outn 0 2p
.ends frontend
