* Node and instance names of the integrator's own choosing, no guesses,
* settle low and the electrodes at the reference.
vsupply supply 0 {vdd}
vreference reference 0 {vref}
isource supply bias 1u
vrelease release 0 0
vin_p in_p reference 0
vin_n in_n reference 0
x_integrator in_p in_n out_p out_n reference bias release supply 0 kagbioamp
cload_p out_p 0 2p
cload_n out_n 0 2p
