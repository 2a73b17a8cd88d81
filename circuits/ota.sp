.subckt ota xp xn outp outn cmc vbp vcp vdd vss
* Sign convention: v(outp) - v(outn) = A (v(xp) - v(xn)); xp folds into the outn branch
* The sinks and their cascodes take their bias from the local reference
* below, so their unit can differ from the 0.6 x 8 um NMOS unit that the
* CMFB tail shares with the bias block.

* TAIL AND INPUT PAIR
xtail ps vbp vdd vdd sg13_lv_pmos w=192u l=12u ng=48      ; 8 uA, 48 vbp units
xinp fn xp ps ps sg13_lv_pmos w=400u l=2u ng=80           ; 4 uA, 800 um2, weak inversion
xinn fp xn ps ps sg13_lv_pmos w=400u l=2u ng=80
* At L = 2 um the gate-drain overlap tunnelling flows against the channel's
* gate current and cancels most of it, so the net gate current is about
* 15 pA at tt and slow_cold whatever the width (-50 pA at fast_hot, where
* the overlap part wins). Width then buys flicker noise without raising the
* pseudo-resistor drop, and the low Vsg widens the tail's margin. Never
* cascode the pair's drain up to its gate: that removes the cancelling part.

* NMOS SINKS
xsinkn fn vbs vss vss sg13_lv_nmos w=132u l=20u ng=33     ; 5.5 uA, 33 units of 4 x 20 um
xsinkp fp vbs vss vss sg13_lv_nmos w=132u l=20u ng=33
* The long unit keeps their flicker noise low, and its W/L of 0.2 keeps
* Vdsat near 0.12 V for the bottom of the swing.

* SINK REFERENCE
xsfeed sf vbp vdd vdd sg13_lv_pmos w=24u l=12u ng=6       ; 1 uA
xsfeedcas vbs vcp sf vdd sg13_lv_pmos w=8u l=1u ng=2
xsrefcas vbs vcs sref vss sg13_lv_nmos w=40u l=4u ng=8    ; cascode density, holds sref at the sinks' drain voltage
xsref sref vbs vss vss sg13_lv_nmos w=24u l=20u ng=6      ; 1 uA, six sink units

* NMOS CASCODE BIAS
xcfeed cf vbp vdd vdd sg13_lv_pmos w=12u l=12u ng=3       ; 0.5 uA
xcfeedcas vcs vcp cf vdd sg13_lv_pmos w=4u l=1u ng=1
xcdiode vcs vcs vss vss sg13_lv_nmos w=1.5u l=8u ng=1     ; sink Vds about 20 mV over Vdsat at every corner

* NMOS CASCODES
xcasn outn vcs fn vss sg13_lv_nmos w=60u l=4u ng=12       ; 1.5 uA, deep weak inversion for the lowest Vdsat
xcasp outp vcs fp vss sg13_lv_nmos w=60u l=4u ng=12

* PMOS CASCODES
xcapn outn vcp tn vdd sg13_lv_pmos w=12u l=2u ng=3        ; L = 2 um for Vsg, which lifts the top of the swing
xcapp outp vcp tp vdd sg13_lv_pmos w=12u l=2u ng=3

* TOP SOURCES
* The fixed half keeps current flowing when cmc starts at either rail, and
* stays below the 1.5 uA that each sink leaves, so the outputs can always fall.
* Both halves use L = 12 um against flicker noise. The controlled half is
* only 2 um wide a finger, which keeps the gate area on cmc, and so the
* CMFB loop's second pole, within reach of a 50 degree margin.
xfixn tn vbp vdd vdd sg13_lv_pmos w=12u l=12u ng=3        ; 0.5 uA, three vbp units of 4 x 12 um
xfixp tp vbp vdd vdd sg13_lv_pmos w=12u l=12u ng=3
xctln tn cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6        ; 1 uA, mirrors the cmc diode 1:1
xctlp tp cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6

.ends ota
