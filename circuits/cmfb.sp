.include pseudo.sp

.subckt cmfb outp outn vref cmc vbn vprp vprn vprc early earlyb vdd vss

* SENSE NETWORK
* The pseudo-resistors are the feedback network's element (fbnet_pseudo,
* included above), odd in the voltage across it, so the signal leaves vs at
* the mean of the outputs.
xccp outp vs cap_cmim w=25.8u l=25.8u                     ; 1 pF
xccn outn vs cap_cmim w=25.8u l=25.8u
xrp outp vs vprp vprn vprc vdd vss fbnet_pseudo
xrn outn vs vprp vprn vprc vdd vss fbnet_pseudo
cw_vs vs vss 5f

* SETTLE GATES
xgpn outp early vs vss sg13_lv_nmos w=1u l=1u ng=1
xgpp outp earlyb vs vdd sg13_lv_pmos w=1u l=0.5u ng=1
xgnn outn early vs vss sg13_lv_nmos w=1u l=1u ng=1
xgnp outn earlyb vs vdd sg13_lv_pmos w=1u l=0.5u ng=1

* ERROR PAIR
xerrs da vs ct vss sg13_lv_nmos w=4u l=1u ng=1            ; 4 um2 keeps gate current on vs under 1 pA
xerrr cmc vref ct vss sg13_lv_nmos w=4u l=1u ng=1
xtail ct vbn vss vss sg13_lv_nmos w=4.8u l=8u ng=8        ; 2 uA, eight 0.25 uA units
xloads da da vdd vdd sg13_lv_pmos w=12u l=12u ng=6
xloadr cmc cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6      ; 1 uA, the controlled sources' 2 x 12 um unit, mirrored 1:1
cw_ct ct vss 3f
cw_da da vss 3f
cw_cmc cmc vss 15f
.ends cmfb

