pseudo-resistor cells with one end swept from rail to rail
.include ../circuits/kagbioamp.sp
.include ../circuits/pseudo.sp

* BIAS
* The bias block and the feedback network make vprp as in the amplifier.
* Settle is held high, so the feedback network's own strings are shorted
* and only its bias branch matters here.
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibias 1u
xbias ibias vbp vcn vcp ipr idly vdd 0 bias
xfb vref vref xp xn vref vref vref vdd early earlyb vprp ipr idly vdd 0 fbnet
.nodeset v(ibias)={0.35} v(vcp)={0.4} v(vcn)={0.45} v(vbp)={vdd-0.5}
.nodeset v(ipr)={vdd-0.45} v(idly)={vdd-0.5} v(xfb.vprn)={0.2} v(vprp)={vdd-0.4}

* CELLS UNDER TEST
* One end of each cell is swept from vss to vdd, the other stays at vref.
vsweep sweep 0 {vref}
vfeedback sweep afb 0
vsense sweep asn 0
xfeedback afb vref vprp vdd 0 fbnet_cell
xsense asn vref vprp vdd 0 cmfb_cell

* SENSE STRINGS AT THE ENDS OF THE SWING
* A pair of sense strings runs from one output held at vref - 230 mV and the
* other at vref + 230 mV to a common sense node, as in the CMFB with the
* outputs at the ends of their swing.
vsenselow senselow 0 {vref-0.23}
vsensehigh sensehigh 0 {vref+0.23}
xsenselow senselow sensemid vprp vdd 0 cmfb_pseudo
xsensehigh sensehigh sensemid vprp vdd 0 cmfb_pseudo
.nodeset v(sensemid)={vref}
.include sense_replica_guesses.sp

.control
* The sweep runs well past each cell's current limit, so the default
* gmin of 1e-12 S across a GOhm cell would add a visible slope.
option gmin=1e-15
op
set vrefv = "$&v(vref)"
* SENSE CELL HEADROOM
* Margin over the saturation voltage of every device of each sense cell
* whose drain is not tied to its gate (source, follower, its drain follower
* and the mirrored sink). A diode's drain-source voltage equals its gate
* voltage by construction, so the mirror diode and the replica diodes are
* printed apart.
let sense_margin = 1
let sense_diode_margin = 1
foreach string xsenselow xsensehigh
  foreach index 1 2 3 4 5 6 7 8
    foreach device xsrc xp1 xpc
      let vdsm = abs(@n.{$string}.xc{$index}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$string}.xc{$index}.{$device}.nsg13_lv_pmos[vdss])
      let sense_margin = (sense_margin + vdsm - abs(sense_margin - vdsm)) / 2
    end
    let vdsm = @n.{$string}.xc{$index}.xsnk.nsg13_lv_nmos[vds] - @n.{$string}.xc{$index}.xsnk.nsg13_lv_nmos[vdss]
    let sense_margin = (sense_margin + vdsm - abs(sense_margin - vdsm)) / 2
    foreach device xp2 xp3
      let vdsm = abs(@n.{$string}.xc{$index}.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$string}.xc{$index}.{$device}.nsg13_lv_pmos[vdss])
      let sense_diode_margin = (sense_diode_margin + vdsm - abs(sense_diode_margin - vdsm)) / 2
    end
    let vdsm = @n.{$string}.xc{$index}.xnd.nsg13_lv_nmos[vds] - @n.{$string}.xc{$index}.xnd.nsg13_lv_nmos[vdss]
    let sense_diode_margin = (sense_diode_margin + vdsm - abs(sense_diode_margin - vdsm)) / 2
  end
end
let sense_margin_mv = sense_margin * 1e3
let sense_diode_margin_mv = sense_diode_margin * 1e3
echo "sense_margin_mv = $&sense_margin_mv"
echo "sense_diode_margin_mv = $&sense_diode_margin_mv"

set vmax = "$&v(vdd)"
dc vsweep 0 $vmax 0.005

* CURRENT AGAINST THE LIMIT
* The limit is the current a quarter volt either side of vref, where the
* cell is saturated and its bias is quiet.
let vlow = $vrefv - 0.25
let vhigh = $vrefv + 0.25
let ifb = abs(i(vfeedback)) * 1e12
let isn = abs(i(vsense)) * 1e12
meas dc fb_low find ifb at=$&vlow
meas dc fb_high find ifb at=$&vhigh
meas dc sn_low find isn at=$&vlow
meas dc sn_high find isn at=$&vhigh
let fb_limit_pa = (fb_low + fb_high) / 2
let sn_limit_pa = (sn_low + sn_high) / 2
let fb_max_pa = vecmax(ifb)
let sn_max_pa = vecmax(isn)
let fb_ratio = fb_max_pa / fb_limit_pa
let sn_ratio = sn_max_pa / sn_limit_pa
let cell_current_ratio = (fb_ratio + sn_ratio + abs(fb_ratio - sn_ratio)) / 2
echo "fb_limit_pa = $&fb_limit_pa"
echo "fb_max_pa = $&fb_max_pa"
echo "sn_limit_pa = $&sn_limit_pa"
echo "sn_max_pa = $&sn_max_pa"
echo "cell_current_ratio = $&cell_current_ratio"

* GATE BIAS AGAINST ITS QUIET VALUE
let fb_bias = v(xfeedback.m) - v(xfeedback.g)
let sn_bias = v(xsense.m) - v(xsense.g)
meas dc fb_quiet find fb_bias at=$vrefv
meas dc sn_quiet find sn_bias at=$vrefv
let fb_change = vecmax(abs(fb_bias - fb_quiet)) / abs(fb_quiet) * 100
let sn_change = vecmax(abs(sn_bias - sn_quiet)) / abs(sn_quiet) * 100
let cell_bias_change_pct = (fb_change + sn_change + abs(fb_change - sn_change)) / 2
let fb_quiet_mv = fb_quiet * 1e3
let sn_quiet_mv = sn_quiet * 1e3
let fb_bias_min_mv = vecmin(fb_bias) * 1e3
let sn_bias_min_mv = vecmin(sn_bias) * 1e3
let fb_bias_max_mv = vecmax(fb_bias) * 1e3
let sn_bias_max_mv = vecmax(sn_bias) * 1e3
echo "fb_quiet_mv = $&fb_quiet_mv"
echo "fb_bias_min_mv = $&fb_bias_min_mv"
echo "fb_bias_max_mv = $&fb_bias_max_mv"
echo "sn_quiet_mv = $&sn_quiet_mv"
echo "sn_bias_min_mv = $&sn_bias_min_mv"
echo "sn_bias_max_mv = $&sn_bias_max_mv"
echo "cell_bias_change_pct = $&cell_bias_change_pct"
.endc
.end
