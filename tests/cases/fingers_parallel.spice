* three fingers of one device, the middle one drawn the other way round, and a lone device
.subckt pair a b g vdd vss
X0 a g b vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=2u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=0.5p pd=3u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=2u pre_layout=0
X3 a g b vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=4u pre_layout=0
X4 b b vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u pre_layout=0
Cw0 a b 1.5e-15
Cw1 a vss 2e-15
.ends pair
