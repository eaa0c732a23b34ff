* three fingers of one device, one of them listed source first, and two devices that stay apart
.subckt pair a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.8u w=1u l=0.13u pre_layout=0
Ca a vss 1.5f
X1 b g a vss sg13_lv_nmos ad=0.3p pd=1.6u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0 pd=0 as=0.1p ps=0.8u w=1u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.8u w=2u l=0.13u pre_layout=0
Cab a b 0.25f
.ends
