* a junction area that is no number
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.8u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=1.6u as=0.4x ps=2u w=1u l=0.13u pre_layout=0
.ends
