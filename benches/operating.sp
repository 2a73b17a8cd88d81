operating point with settle low
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc 0
vsign sign vrefsrc 0
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
op
let vsg_pair_mv = (v(xfe.xamp.xota.ps) - v(xfe.xamp.xp)) * 1e3
let tail_vsd_mv = @n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vds] * 1e3
let tail_vdsat_mv = @n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vdss] * 1e3
let sink_vds_mv = @n.xfe.xamp.xota.xsinkn.nsg13_lv_nmos[vds] * 1e3
let sink_vdsat_mv = @n.xfe.xamp.xota.xsinkn.nsg13_lv_nmos[vdss] * 1e3
let top_vsd_mv = @n.xfe.xamp.xota.xfixn.nsg13_lv_pmos[vds] * 1e3
let top_vdsat_mv = @n.xfe.xamp.xota.xfixn.nsg13_lv_pmos[vdss] * 1e3
let fixed = @n.xfe.xamp.xota.xfixn.nsg13_lv_pmos[ids]
let controlled = @n.xfe.xamp.xota.xctln.nsg13_lv_pmos[ids]
let cmc_share_pct = controlled / (fixed + controlled) * 100
let xp_drop_mv = abs(v(xfe.xamp.xp) - v(outn)) * 1e3
let xn_drop_mv = abs(v(xfe.xamp.xn) - v(outp)) * 1e3
let xp_vref_mv = abs(v(xfe.xamp.xp) - v(xfe.vref)) * 1e3
let cm_dc_mv = abs((v(outp) + v(outn)) / 2 - v(xfe.vref)) * 1e3
let vs_vref_mv = abs(v(xfe.xamp.xcmfb.vs) - v(xfe.vref)) * 1e3
let supply_op_ua = abs(i(vdd)) * 1e6
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "sink_vds_mv = $&sink_vds_mv"
echo "sink_vdsat_mv = $&sink_vdsat_mv"
echo "top_vsd_mv = $&top_vsd_mv"
echo "top_vdsat_mv = $&top_vdsat_mv"
echo "cmc_share_pct = $&cmc_share_pct"
echo "xp_drop_mv = $&xp_drop_mv"
echo "xn_drop_mv = $&xn_drop_mv"
echo "xp_vref_mv = $&xp_vref_mv"
echo "cm_dc_mv = $&cm_dc_mv"
echo "vs_vref_mv = $&vs_vref_mv"
echo "supply_op_ua = $&supply_op_ua"
.endc
.end
