operating point of the IP in an integrator's deck
.include ../circuits/kagbioamp.sp

* Node and instance names of the integrator's own choosing, no guesses, a
* plain operating point, settle low and the electrodes at the reference.
vsupply supply 0 {vdd}
vreference reference 0 {vref}
isource supply bias 1u
vrelease release 0 0
vin_p in_p reference 0
vin_n in_n reference 0
x_integrator in_p in_n out_p out_n reference bias release supply 0 kagbioamp
cload_p out_p 0 2p
cload_n out_n 0 2p

.control
op
let offset_p = abs(v(out_p) - v(reference))
let offset_n = abs(v(out_n) - v(reference))
let integrator_out_mv = 1e3 * offset_p
if offset_n > offset_p
  let integrator_out_mv = 1e3 * offset_n
end
let integrator_cm_mv = 1e3 * ((v(out_p) + v(out_n)) / 2 - v(reference))
echo "integrator_out_mv = $&integrator_out_mv"
echo "integrator_cm_mv = $&integrator_cm_mv"
.endc
.end
