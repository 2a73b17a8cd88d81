.subckt pair a b g vdd vss
X0 a g b vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5x l=2u
.ends pair
