mains common mode at both electrodes
.include ../circuits/kagbioamp.sp
.include frontend.sp
.option method=gear reltol=1e-4 abstol=1e-14 rshunt=1e15

vdd vdd 0 {vdd}
vref vrefsrc 0 {vref}
vsettle settle 0 0

* MAINS AT BOTH ELECTRODES
* 100 mVpp at 50 Hz on both sites, through the electrodes' own impedance.
vmains sigp vrefsrc dc 0 sin(0 50m 50)
vsame sign sigp 0
xfe sigp sign outp outn settle vdd vrefsrc frontend

.control
save v(outp) v(outn) v(xfe.xamp.xp) @n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vds] @n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vdss]
tran 20u 80m 0 20u

* LAST TWO PERIODS
* The first two let the inputs' coupling settle from the operating point.
let cm = (v(outp) + v(outn)) / 2
let differential = v(outp) - v(outn)
let margin = abs(@n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vds]) - abs(@n.xfe.xamp.xota.xtail.nsg13_lv_pmos[vdss])
meas tran cm_top max cm from=40m to=80m
meas tran cm_bottom min cm from=40m to=80m
meas tran differential_top max differential from=40m to=80m
meas tran differential_bottom min differential from=40m to=80m
meas tran margin_least min margin from=40m to=80m
meas tran xp_top max v(xfe.xamp.xp) from=40m to=80m
meas tran xp_bottom min v(xfe.xamp.xp) from=40m to=80m
let mains_cm_mvpp = (cm_top - cm_bottom) * 1e3
let mains_differential_mvpp = (differential_top - differential_bottom) * 1e3
let mains_tail_margin_mv = margin_least * 1e3
let mains_xp_mvpp = (xp_top - xp_bottom) * 1e3
echo "mains_cm_mvpp = $&mains_cm_mvpp"
echo "mains_differential_mvpp = $&mains_differential_mvpp"
echo "mains_tail_margin_mv = $&mains_tail_margin_mv"
echo "mains_xp_mvpp = $&mains_xp_mvpp"
.endc
.end
