.subckt pair a b g vdd vss
X0 a g b vdd sg13_lv_pmos w=5u l=2u
