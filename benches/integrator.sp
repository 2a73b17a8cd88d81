operating point of the IP in an integrator's deck
.include ../circuits/kagbioamp.sp

.include integrator_netlist.sp

.control
* plain operating point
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
