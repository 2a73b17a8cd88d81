CMFB transconductance from the output common mode into the controlled top sources
.include ../circuits/cmfb.sp
.include ../circuits/bias.sp

vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 1u
xbias ibias vbp vcn vcp ipr idly vdd 0 bias

* PSEUDO-RESISTOR BIAS
* The same devices as in the feedback network, fed from the same ipr sink.
xbpd ipr ipr vdd vdd sg13_lv_pmos w=7.5u l=8u ng=25
xbu1 vprn ipr vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1
xbnd vprn vprn 0 0 sg13_lv_nmos w=1.5u l=8u ng=10
xbn2 vprp vprn 0 0 sg13_lv_nmos w=0.3u l=8u ng=2
xbpp vprp vprp vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1

* OUTPUTS AND LOAD
* Both outputs follow one source stacked on vref. cmc drives the OTA's two
* controlled top sources, whose drains sit at their level in the amplifier
* (the PMOS cascodes' sources, about 0.2 V under vdd).
vdelta cm vref 0
xcmfb cm cm vref cmc ibias vprp 0 vdd 0 cmfb
xctln tn cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6
xctlp tp cmc vdd vdd sg13_lv_pmos w=12u l=12u ng=6
vtn tn 0 {vdd-0.2}
vtp tp 0 {vdd-0.2}

.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45} v(vbp)={vdd-0.5}
.nodeset v(ipr)={vdd-0.45} v(idly)={vdd-0.5} v(vprn)={0.2} v(vprp)={vdd-0.4}
.nodeset v(xcmfb.vs)={vref} v(cmc)={vdd-0.5} v(xcmfb.da)={vdd-0.5} v(xcmfb.ct)={0.17}

.control
alter vdelta dc = -5m
op
let cmc_low = v(cmc)
let sources_low = -i(vtn) - i(vtp)
alter vdelta dc = 5m
op
let cmc_gain = abs(v(cmc) - op1.cmc_low) / 10m
let cm_gm_us = abs(-i(vtn) - i(vtp) - op1.sources_low) / 10m * 1e6
echo "cmc_gain = $&cmc_gain"
echo "cm_gm_us = $&cm_gm_us"
.endc
.end
