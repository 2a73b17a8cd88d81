.subckt kagbioamp inp inn outp outn vref ibias settle vdd vss
xfbnet inp inn xp xn outp outn vref settle early earlyb vprp ipr idly vdd vss fbnet
xota xp xn outp outn cmc vbp vcp vdd vss ota
xcmfb outp outn vref cmc ibias vprp early vdd vss cmfb
xbias ibias vbp vcn vcp ipr idly vdd vss bias
cw_xp xp vss 10f
cw_xn xn vss 10f
.ends kagbioamp
