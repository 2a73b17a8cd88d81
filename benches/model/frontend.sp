.include ../electrode.sp

* The model in place of the transistors, with the ac testbench's electrodes,
* vref resistance, bias current and loads.
.subckt frontend sigp sign outp outn settle vdd vrefsrc noisy=0
xelectp sigp inp electrode noisy={noisy}
xelectn sign inn electrode noisy={noisy}
rref vrefsrc vref 1k
ibias vdd ibias 1u
xamp inp inn outp outn vref ibias settle vdd 0 kagbioamp
cloadp outp 0 2p
cloadn outn 0 2p
.ends frontend
