.subckt ota xp xn outp outn cmc vbp vcp vcn vbn vdd vss
* Sign convention: v(outp) - v(outn) = A (v(xp) - v(xn)); xp folds into the outn branch

* TAIL AND INPUT PAIR
xtail ps vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=8        ; 4 uA, eight bias units, 0.18 V left at slow_cold
xinp fn xp ps ps sg13_lv_pmos w=100u l=4u ng=20          ; 2 uA, weak inversion, 400 um2 against flicker noise
xinn fp xn ps ps sg13_lv_pmos w=100u l=4u ng=20

* NMOS SINKS
xsinkn fn vbn vss vss sg13_lv_nmos w=8.4u l=8u ng=14     ; 3.5 uA, long L keeps gm and noise low
xsinkp fp vbn vss vss sg13_lv_nmos w=8.4u l=8u ng=14

* NMOS CASCODES
xcasn outn vcn fn vss sg13_lv_nmos w=24u l=4u ng=12      ; 1.5 uA branch, long L for output resistance
xcasp outp vcn fp vss sg13_lv_nmos w=24u l=4u ng=12

* PMOS CASCODES
xcapn outn vcp tn vdd sg13_lv_pmos w=12u l=1u ng=3
xcapp outp vcp tp vdd sg13_lv_pmos w=12u l=1u ng=3

* TOP SOURCES
* The fixed half keeps current flowing when cmc starts at either rail, and
* stays below the 1.5 uA that each sink leaves, so the outputs can always fall.
xfixn tn vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1          ; 0.5 uA, one bias unit
xfixp tp vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xctln tn cmc vdd vdd sg13_lv_pmos w=8u l=4u ng=2          ; 1 uA, mirrors the cmc diode 1:1
xctlp tp cmc vdd vdd sg13_lv_pmos w=8u l=4u ng=2

* WIRE LOADS
cw_ps ps vss 8f
cw_fn fn vss 6f
cw_fp fp vss 6f
cw_tn tn vss 3f
cw_tp tp vss 3f
cw_outn outn vss 10f
cw_outp outp vss 10f
.ends ota
