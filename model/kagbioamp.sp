* The card kagbioamp_card holds one corner's parameters, as written by the
* model testbench, and the compiled model must be loaded with pre_osdi.
.subckt kagbioamp inp inn outp outn vref ibias settle vdd vss
namp inp inn outp outn vref ibias settle vdd vss kagbioamp_card
.ends kagbioamp
