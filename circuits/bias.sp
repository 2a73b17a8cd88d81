.subckt bias ibias vbp vcn vcp ipr idly vdd vss

* NMOS REFERENCE
* The ibias node is vbn for every NMOS source in the IP. The cascode holds
* the reference drain near the sinks' drain voltage, so the mirrors match.
xrefcas ibias vcn refn vss sg13_lv_nmos w=16u l=4u ng=8
xref refn ibias vss vss sg13_lv_nmos w=2.4u l=8u ng=4       ; 1 uA, four 0.6 x 8 um units
cw_vbn ibias vss 20f
cw_refn refn vss 2f

* PMOS CASCODE BIAS
xmircp vcp ibias vss vss sg13_lv_nmos w=1.2u l=8u ng=2      ; 0.5 uA
xdiodecp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1      ; top sources near 0.2 V at every corner
cw_vcp vcp vss 10f

* NMOS CASCODE BIAS
* Fed from the vcp diode, not from vbp, so no bias loop can rest at zero current.
xmircn vcn vcp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1        ; 0.5 uA
xdiodecn vcn vcn vss vss sg13_lv_nmos w=0.45u l=8u ng=1     ; sink drains near 0.2 V at every corner
cw_vcn vcn vss 10f

* PMOS REFERENCE
xmirpcas vbp vcn mirp vss sg13_lv_nmos w=16u l=4u ng=8
xmirp mirp ibias vss vss sg13_lv_nmos w=2.4u l=8u ng=4
xrefpcas vbp vcp refp vdd sg13_lv_pmos w=8u l=1u ng=2
xrefp refp vbp vdd vdd sg13_lv_pmos w=24u l=12u ng=6        ; 1 uA, six 4 x 12 um units, the unit of every vbp source
cw_vbp vbp vss 20f
cw_mirp mirp vss 2f
cw_refp refp vss 2f

* FEEDBACK NETWORK CURRENTS
xmirpr ipr ibias vss vss sg13_lv_nmos w=0.6u l=8u ng=1
xmirdly idly ibias vss vss sg13_lv_nmos w=0.6u l=8u ng=1
.ends bias
