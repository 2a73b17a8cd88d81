.include pseudo.sp

.subckt cmfb outp outn vref cmc vbn vprp early vdd vss

* SENSE NETWORK
xccp outp vs cap_cmim w=36.5u l=36.5u                     ; 2 pF, twice the admittance against string mismatch
xccn outn vs cap_cmim w=36.5u l=36.5u
xrp outp vs vprp vdd vss cmfb_pseudo
xrn outn vs vprp vdd vss cmfb_pseudo

* SETTLE GATES
* NMOS alone, at the narrowest width. A PMOS gate held off at vdd tunnels
* over 1 pA into vs at fast_hot through its drain overlap.
xgpn outp early vs vss sg13_lv_nmos w=0.3u l=1u ng=1
xgnn outn early vs vss sg13_lv_nmos w=0.3u l=1u ng=1

* ERROR PAIR
xerrs da vs ct vss sg13_lv_nmos w=4u l=1u ng=1            ; 4 um2 keeps gate current on vs under 1 pA
xerrr cmc vref ct vss sg13_lv_nmos w=4u l=1u ng=1
xtail ct vbn vss vss sg13_lv_nmos w=4.8u l=8u ng=8        ; 2 uA, eight 0.25 uA units
xloads da da vdd vdd sg13_lv_pmos w=12u l=12u ng=6
xloadr cmc cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6      ; 1 uA, the controlled sources' 2 x 12 um unit, mirrored 1:1
.ends cmfb

