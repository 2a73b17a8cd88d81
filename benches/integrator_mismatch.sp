operating point of the IP in an integrator's deck, for mismatch runs
.include ../circuits/kagbioamp.sp

* The integrator testbench's circuit. Under the kit's mismatch at slow_cold a
* plain .op falls back to a transient operating point in a few seeds, so
* settle is walked down from 1 V in 2 mV steps, each point starting from the
* last, and the last point (settle at 0 V) is the operating point. Steps of
* 10 mV still fell back in 3 of 30 seeds.
.include integrator_netlist.sp

.control
dc vrelease 1.0 0 -0.002
let last = length(v(out_p)) - 1
let offset_p = abs(v(out_p)[last] - v(reference)[last])
let offset_n = abs(v(out_n)[last] - v(reference)[last])
let integrator_out_mv = 1e3 * offset_p
if offset_n > offset_p
  let integrator_out_mv = 1e3 * offset_n
end
let integrator_cm_mv = 1e3 * ((v(out_p)[last] + v(out_n)[last]) / 2 - v(reference)[last])
echo "integrator_out_mv = $&integrator_out_mv"
echo "integrator_cm_mv = $&integrator_cm_mv"
.endc
.end
