model parameters of the CMFB: error transconductance, its pole and the sense network's load
* The model testbench adds the kit's corner and the cells in front of this deck.

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref 0 {vref}
vbiassup biassup 0 {vdd}
ibias biassup ibias 1u
xbias ibias vbp vcn vcp ipr idly vdd 0 bias

* PSEUDO-RESISTOR BIAS
* The same devices as in the feedback network, fed from the same ipr sink.
xbpd ipr ipr vdd vdd sg13_lv_pmos w=7.5u l=8u ng=25
xbu1 vprn ipr vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
xbnd vprn vprn 0 0 sg13_lv_nmos w=1.5u l=8u ng=10
xbn2 vprp vprn 0 0 sg13_lv_nmos w=0.3u l=8u ng=2
xbpp vprp vprp vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1

* OUTPUTS AND CONTROLLED SOURCES
* The OTA's two controlled top sources, with their drains at their level in
* the amplifier (the PMOS cascodes' sources, about 0.2 V under vdd).
* A differential level vd moves the outputs apart around vref.
vdiff vd 0 dc 0
ecmp cmp vref vd 0 0.5
ecmn cmn vref vd 0 -0.5
voutp outp cmp dc 0 ac 1
voutn outn cmn dc 0 ac 1
xcmfb outp outn vref cmc ibias vprp 0 vddc 0 cmfb
xctln tn cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6
xctlp tp cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6
vtn tn 0 {vdd-0.2}
vtp tp 0 {vdd-0.2}

.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45} v(vbp)={vdd-0.5}
.nodeset v(ipr)={vdd-0.45} v(idly)={vdd-0.5} v(vprn)={0.2} v(vprp)={vdd-0.4}
.nodeset v(xcmfb.vs)={vref} v(cmc)={vdd-0.5} v(xcmfb.da)={vdd-0.5} v(xcmfb.ct)={0.17}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let supply = -i(vddc)
echo "supply_current = $&supply"

* COMMON-MODE TRANSCONDUCTANCE
ac dec 20 10 100meg
let gcm_re = real(-i(vtn) - i(vtp))
let gcm_im = imag(-i(vtn) - i(vtp))
wrdata cmfb_gain.dat gcm_re gcm_im

* SENSE LOAD
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
ac lin 1 1k 1k
let sense = imag(-i(voutp)) / (2 * pi * 1k * 0.5)
echo "sense_capacitance = $&sense"
ac lin 1 1m 1m
let sense_conductance = real(-i(voutp)) / 0.5
echo "sense_conductance = $&sense_conductance"

* RECTIFICATION
* The sense node's shift against a static differential output level.
dc vdiff -1 1 0.02
let sense_shift = v(xcmfb.vs) - v(vref)
wrdata cmfb_sense.dat sense_shift
.endc
.end
