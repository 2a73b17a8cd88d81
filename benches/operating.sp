operating point with settle low
.include ../circuits/kagbioamp.sp
.include frontend.sp

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsigp sigp vrefsrc 0
vsign sign vrefsrc 0
vsettle settle 0 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

* UNIT REPLICAS
* The extracted OTA's devices lose their names, so its operating point is
* read from one unit finger of each device, held by VCVS at that device's
* own gate, drain, source and bulk voltages. A replica draws its own
* mismatch, which moves a saturation voltage by well under 1 mV.
* The replicas have a supply of their own, so supply_op_ua stays the IP's.
vreplica vddr 0 {vdd}
.subckt follow copy node
ecopy copy 0 node 0 1
.ends follow
xgtail gtail xfe.xamp.vbp follow
xdtail dtail xfe.xamp.xota.ps follow
xrtail dtail gtail vddr vddr sg13_lv_pmos w=4u l=12u ng=1
xgpair gpair xfe.xamp.xp follow
xdpair dpair xfe.xamp.xota.fn follow
xspair spair xfe.xamp.xota.ps follow
xrpair dpair gpair spair spair sg13_lv_pmos w=5u l=2u ng=1
xgsink gsink xfe.xamp.xota.vbs follow
xrsink dpair gsink 0 0 sg13_lv_nmos w=4u l=20u ng=1
xgncas gncas xfe.xamp.xota.vcs follow
xdncas dncas outn follow
xrncas dncas gncas dpair 0 sg13_lv_nmos w=5u l=4u ng=1
xdtop dtop xfe.xamp.xota.tn follow
xrfix dtop gtail vddr vddr sg13_lv_pmos w=4u l=12u ng=1
xgctl gctl xfe.xamp.cmc follow
xrctl dtop gctl vddr vddr sg13_lv_pmos w=2u l=12u ng=1
xgpcas gpcas xfe.xamp.vcp follow
xrpcas dncas gpcas dtop vddr sg13_lv_pmos w=4u l=2u ng=1

.control
* Newton and gmin stepping can miss the settle-low solution, whose pA
* currents meet GOhm pseudo-resistors, and ngspice then falls back on a
* transient that stops short of DC. The sweep starts with settle high,
* where the gates short those paths, and walks the pin down to 0 V so each
* point starts from the last one. The devices keep the last point's state.
dc vsettle 1.0 0 -0.01
let last = length(v(outp)) - 1
let outp_dc = v(outp)[last]
let outn_dc = v(outn)[last]
let xp_dc = v(xfe.xamp.xp)[last]
let xn_dc = v(xfe.xamp.xn)[last]
let vref_dc = v(xfe.vref)[last]
let vs_dc = v(xfe.xamp.xcmfb.vs)[last]
let ps_dc = v(xfe.xamp.xota.ps)[last]
let fn_dc = v(xfe.xamp.xota.fn)[last]
let tn_dc = v(xfe.xamp.xota.tn)[last]
let supply_dc = i(vdd)[last]

* TAIL AND INPUT PAIR
let vsg_pair_mv = (ps_dc - xp_dc) * 1e3
let tail_vsd_mv = @n.xrtail.nsg13_lv_pmos[vds] * 1e3
let tail_vdsat_mv = @n.xrtail.nsg13_lv_pmos[vdss] * 1e3
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
* 80 fingers a side. The replica keeps the kit's schematic overlap
* (pre_layout=1); the extracted fingers carry pre_layout=0, whose shorter
* overlap cancels less of the channel's gate current, so on the extracted
* OTA the pair's own net gate current is about 10 % above this figure.
let pair_ig_pa = (@n.xrpair.nsg13_lv_pmos[igs] + @n.xrpair.nsg13_lv_pmos[igd] + @n.xrpair.nsg13_lv_pmos[igb]) * 80e12
let pair_gm_us = @n.xrpair.nsg13_lv_pmos[gm] * 80e6
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_ig_pa = $&pair_ig_pa"
echo "pair_gm_us = $&pair_gm_us"

* BOTTOM OF THE SWING
* Each output must reach vref - 230 mV: 200 mV of signal peak and 30 mV of
* common-mode error from mismatch and the pseudo-resistor drops. The sink's
* drain is held by vcn, so the cascode leaves saturation first as the
* output falls.
let sink_vds_mv = @n.xrsink.nsg13_lv_nmos[vds] * 1e3
let sink_vdsat_mv = @n.xrsink.nsg13_lv_nmos[vdss] * 1e3
let sink_margin_mv = sink_vds_mv - sink_vdsat_mv
let ncas_vds_mv = @n.xrncas.nsg13_lv_nmos[vds] * 1e3
let ncas_vdsat_mv = @n.xrncas.nsg13_lv_nmos[vdss] * 1e3
let ncas_margin_mv = ncas_vds_mv - ncas_vdsat_mv
let out_low_mv = (fn_dc * 1e3) + ncas_vdsat_mv
let swing_low_margin_mv = (vref_dc * 1e3) - 230 - out_low_mv
echo "sink_vds_mv = $&sink_vds_mv"
echo "sink_vdsat_mv = $&sink_vdsat_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "ncas_vds_mv = $&ncas_vds_mv"
echo "ncas_vdsat_mv = $&ncas_vdsat_mv"
echo "ncas_margin_mv = $&ncas_margin_mv"
echo "out_low_mv = $&out_low_mv"
echo "swing_low_margin_mv = $&swing_low_margin_mv"

* TOP OF THE SWING
let top_vsd_mv = @n.xrfix.nsg13_lv_pmos[vds] * 1e3
let top_vdsat_mv = @n.xrfix.nsg13_lv_pmos[vdss] * 1e3
let ctl_vdsat_mv = @n.xrctl.nsg13_lv_pmos[vdss] * 1e3
let top_margin_mv = top_vsd_mv - max(top_vdsat_mv, ctl_vdsat_mv)
let pcas_vdsat_mv = @n.xrpcas.nsg13_lv_pmos[vdss] * 1e3
let out_high_mv = (tn_dc * 1e3) - pcas_vdsat_mv
let swing_high_margin_mv = out_high_mv - (vref_dc * 1e3) - 230
echo "top_vsd_mv = $&top_vsd_mv"
echo "top_vdsat_mv = $&top_vdsat_mv"
echo "ctl_vdsat_mv = $&ctl_vdsat_mv"
echo "top_margin_mv = $&top_margin_mv"
echo "out_high_mv = $&out_high_mv"
echo "swing_high_margin_mv = $&swing_high_margin_mv"

* COMMON MODE AND FEEDBACK NETWORK
* three fixed and six controlled units a side
let fixed = @n.xrfix.nsg13_lv_pmos[ids] * 3
let controlled = @n.xrctl.nsg13_lv_pmos[ids] * 6
let cmc_share_pct = controlled / (fixed + controlled) * 100
let xp_drop_mv = abs(xp_dc - outn_dc) * 1e3
let xn_drop_mv = abs(xn_dc - outp_dc) * 1e3
let xp_vref_mv = abs(xp_dc - vref_dc) * 1e3
let cm_dc_mv = abs((outp_dc + outn_dc) / 2 - vref_dc) * 1e3
let vs_vref_mv = abs(vs_dc - vref_dc) * 1e3
let supply_op_ua = abs(supply_dc) * 1e6
echo "cmc_share_pct = $&cmc_share_pct"
echo "xp_drop_mv = $&xp_drop_mv"
echo "xn_drop_mv = $&xn_drop_mv"
echo "xp_vref_mv = $&xp_vref_mv"
echo "cm_dc_mv = $&cm_dc_mv"
echo "vs_vref_mv = $&vs_vref_mv"
echo "supply_op_ua = $&supply_op_ua"

* OFFSET
* The DC loop holds the OTA's own offset across xp and xn and passes it to
* the output at unity gain, and the strings add the difference of their drops.
let output_offset_mv = (outp_dc - outn_dc) * 1e3
let input_offset_mv = (xn_dc - xp_dc) * 1e3
let string_offset_mv = ((xp_dc - outn_dc) - (xn_dc - outp_dc)) * 1e3
echo "output_offset_mv = $&output_offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "string_offset_mv = $&string_offset_mv"
.endc
.end
