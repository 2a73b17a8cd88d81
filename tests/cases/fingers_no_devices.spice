* OTA wiring, no transistors
.subckt wiring a b vss
Cw0 a b 1.5e-15
Cw1 a vss 2e-15
.ends wiring
