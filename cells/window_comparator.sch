v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=wide}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=ibias}
C {opin.sym} -60 -110 0 0 {name=p4 lab=vc_lo}
C {opin.sym} -60 -80 0 0 {name=p5 lab=vc_hi}
C {iopin.sym} -60 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -60 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=55.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vmin_fall}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {29.375% of the ladder} -40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=2.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vmin_rise}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=vmin_fall}
T {hysteresis step, 1.25% of vdd} 360 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=0.5e-6 l=20.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vl_fall}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=vmin_rise}
T {10.750% of the ladder} 760 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=0.5e-6 l=2.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=vl_rise}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=vl_fall}
T {hysteresis step, 1.25% of vdd} 1160 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R5 w=0.5e-6 l=54.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=vh_fall}
C {lab_pin.sym} 1600 30 0 1 {name=l10 lab=vl_rise}
T {28.750% of the ladder} 1560 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R6 w=0.5e-6 l=2.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=vh_rise}
C {lab_pin.sym} 2000 30 0 1 {name=l12 lab=vh_fall}
T {hysteresis step, 1.25% of vdd} 1960 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R7 w=0.5e-6 l=16.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=vmax_fall}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=vh_rise}
T {8.750% of the ladder} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R8 w=0.5e-6 l=2.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l15 lab=vmax_rise}
C {lab_pin.sym} 400 230 0 1 {name=l16 lab=vmax_fall}
T {hysteresis step, 1.25% of vdd} 360 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R9 w=0.5e-6 l=32.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 800 230 0 1 {name=l18 lab=vmax_rise}
T {17.375% of the ladder} 760 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MB0 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 20 470 0 1 {name=l20 lab=ibias}
C {lab_pin.sym} 20 530 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l22 lab=vss}
T {four units take the 10 ua input} -40 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 420 470 0 1 {name=l24 lab=upper_tail}
C {lab_pin.sym} 420 530 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l26 lab=vss}
T {one unit, 2.5 ua tail} 360 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 820 470 0 1 {name=l28 lab=upper_out}
C {lab_pin.sym} 820 530 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l30 lab=vss}
T {one unit, 2.5 ua second stage} 760 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MB3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 1220 470 0 1 {name=l32 lab=pbias}
C {lab_pin.sym} 1220 530 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l34 lab=vss}
T {one unit feeds the pmos mirror} 1160 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 1620 470 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1620 530 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 1620 500 0 1 {name=l38 lab=vdd}
T {2 um long for mirror matching} 1560 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l39 lab=pbias}
C {lab_pin.sym} 2020 470 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2020 530 0 1 {name=l41 lab=lower_tail}
C {lab_pin.sym} 2020 500 0 1 {name=l42 lab=vdd}
T {one unit, 2.5 ua tail} 1960 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 20 670 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l45 lab=lower_out}
C {lab_pin.sym} 20 700 0 1 {name=l46 lab=vdd}
T {one unit, 2.5 ua second stage} -40 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MU1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l47 lab=vctrl}
C {lab_pin.sym} 20 970 0 1 {name=l48 lab=upper_mirror}
C {lab_pin.sym} 20 1030 0 1 {name=l49 lab=upper_tail}
C {lab_pin.sym} 20 1000 0 1 {name=l50 lab=vss}
T {long pair, vgs lifts the tail for headroom} -40 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MU2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l51 lab=upper_ref}
C {lab_pin.sym} 420 970 0 1 {name=l52 lab=upper_stage}
C {lab_pin.sym} 420 1030 0 1 {name=l53 lab=upper_tail}
C {lab_pin.sym} 420 1000 0 1 {name=l54 lab=vss}
T {matches the vctrl side} 360 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MU3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l55 lab=upper_mirror}
C {lab_pin.sym} 820 970 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l57 lab=upper_mirror}
C {lab_pin.sym} 820 1000 0 1 {name=l58 lab=vdd}
T {wide and short for low vsg at 0.82 vdd} 760 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MU4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l59 lab=upper_mirror}
C {lab_pin.sym} 1220 970 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l61 lab=upper_stage}
C {lab_pin.sym} 1220 1000 0 1 {name=l62 lab=vdd}
T {matches the diode load} 1160 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MU5 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l63 lab=upper_stage}
C {lab_pin.sym} 1620 970 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1620 1030 0 1 {name=l65 lab=upper_out}
C {lab_pin.sym} 1620 1000 0 1 {name=l66 lab=vdd}
T {half length for twice the load current} 1560 1055 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1300 0 0 {name=l67 lab=upper_out}
C {lab_pin.sym} 40 1300 0 1 {name=l68 lab=vc_hi}
T {drives the output and feedback} -40 1355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1300 0 0 {name=XU2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1300 0 0 {name=l69 lab=vc_hi}
C {lab_pin.sym} 440 1300 0 1 {name=l70 lab=vc_hi_b}
T {complement for the tap switches} 360 1355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=ML1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l71 lab=vctrl}
C {lab_pin.sym} 20 1570 0 1 {name=l72 lab=lower_tail}
C {lab_pin.sym} 20 1630 0 1 {name=l73 lab=lower_mirror}
C {lab_pin.sym} 20 1600 0 1 {name=l74 lab=lower_tail}
T {own well removes body effect} -40 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=ML2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=l75 lab=lower_ref}
C {lab_pin.sym} 420 1570 0 1 {name=l76 lab=lower_tail}
C {lab_pin.sym} 420 1630 0 1 {name=l77 lab=lower_stage}
C {lab_pin.sym} 420 1600 0 1 {name=l78 lab=lower_tail}
T {matches the vctrl side} 360 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=ML3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l79 lab=lower_mirror}
C {lab_pin.sym} 820 1570 0 1 {name=l80 lab=lower_mirror}
C {lab_pin.sym} 820 1630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l82 lab=vss}
T {1 um load, matching against speed} 760 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=ML4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l83 lab=lower_mirror}
C {lab_pin.sym} 1220 1570 0 1 {name=l84 lab=lower_stage}
C {lab_pin.sym} 1220 1630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l86 lab=vss}
T {matches the diode load} 1160 1655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=ML5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1600 0 0 {name=l87 lab=lower_stage}
C {lab_pin.sym} 1620 1570 0 1 {name=l88 lab=lower_out}
C {lab_pin.sym} 1620 1630 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l90 lab=vss}
T {half length for twice the load current} 1560 1655 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1900 0 0 {name=XL1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1900 0 0 {name=l91 lab=lower_out}
C {lab_pin.sym} 40 1900 0 1 {name=l92 lab=vc_lo_b}
T {complement for the tap switches} -40 1955 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 1900 0 0 {name=XL2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1900 0 0 {name=l93 lab=vc_lo_b}
C {lab_pin.sym} 440 1900 0 1 {name=l94 lab=vc_lo}
T {drives the output and feedback} 360 1955 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2200 0 0 {name=XW VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2200 0 0 {name=l95 lab=wide}
C {lab_pin.sym} 40 2200 0 1 {name=l96 lab=wide_b}
T {local complement of wide} -40 2255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l97 lab=lower_ref}
C {lab_pin.sym} 0 2530 0 1 {name=l98 lab=vss}
T {damps switch kick on the reference} -40 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2500 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2470 0 0 {name=l99 lab=upper_ref}
C {lab_pin.sym} 400 2530 0 1 {name=l100 lab=vss}
T {damps switch kick on the reference} 360 2555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l101 lab=wide}
C {lab_pin.sym} 20 2770 0 1 {name=l102 lab=lower_fall}
C {lab_pin.sym} 20 2830 0 1 {name=l103 lab=vmin_fall}
C {lab_pin.sym} 20 2800 0 1 {name=l104 lab=vss}
T {small, carries no dc current} -40 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2800 0 0 {name=l105 lab=wide_b}
C {lab_pin.sym} 420 2770 0 1 {name=l106 lab=vmin_fall}
C {lab_pin.sym} 420 2830 0 1 {name=l107 lab=lower_fall}
C {lab_pin.sym} 420 2800 0 1 {name=l108 lab=vdd}
T {small, carries no dc current} 360 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2800 0 0 {name=l109 lab=wide_b}
C {lab_pin.sym} 820 2770 0 1 {name=l110 lab=lower_fall}
C {lab_pin.sym} 820 2830 0 1 {name=l111 lab=vl_fall}
C {lab_pin.sym} 820 2800 0 1 {name=l112 lab=vss}
T {small, carries no dc current} 760 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2800 0 0 {name=l113 lab=wide}
C {lab_pin.sym} 1220 2770 0 1 {name=l114 lab=vl_fall}
C {lab_pin.sym} 1220 2830 0 1 {name=l115 lab=lower_fall}
C {lab_pin.sym} 1220 2800 0 1 {name=l116 lab=vdd}
T {small, carries no dc current} 1160 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2800 0 0 {name=l117 lab=wide}
C {lab_pin.sym} 1620 2770 0 1 {name=l118 lab=lower_rise}
C {lab_pin.sym} 1620 2830 0 1 {name=l119 lab=vmin_rise}
C {lab_pin.sym} 1620 2800 0 1 {name=l120 lab=vss}
T {small, carries no dc current} 1560 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MS3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2800 0 0 {name=l121 lab=wide_b}
C {lab_pin.sym} 2020 2770 0 1 {name=l122 lab=vmin_rise}
C {lab_pin.sym} 2020 2830 0 1 {name=l123 lab=lower_rise}
C {lab_pin.sym} 2020 2800 0 1 {name=l124 lab=vdd}
T {small, carries no dc current} 1960 2855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MS4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l125 lab=wide_b}
C {lab_pin.sym} 20 2970 0 1 {name=l126 lab=lower_rise}
C {lab_pin.sym} 20 3030 0 1 {name=l127 lab=vl_rise}
C {lab_pin.sym} 20 3000 0 1 {name=l128 lab=vss}
T {small, carries no dc current} -40 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MS4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l129 lab=wide}
C {lab_pin.sym} 420 2970 0 1 {name=l130 lab=vl_rise}
C {lab_pin.sym} 420 3030 0 1 {name=l131 lab=lower_rise}
C {lab_pin.sym} 420 3000 0 1 {name=l132 lab=vdd}
T {small, carries no dc current} 360 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MS5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l133 lab=wide}
C {lab_pin.sym} 820 2970 0 1 {name=l134 lab=upper_fall}
C {lab_pin.sym} 820 3030 0 1 {name=l135 lab=vmax_fall}
C {lab_pin.sym} 820 3000 0 1 {name=l136 lab=vss}
T {small, carries no dc current} 760 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MS5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3000 0 0 {name=l137 lab=wide_b}
C {lab_pin.sym} 1220 2970 0 1 {name=l138 lab=vmax_fall}
C {lab_pin.sym} 1220 3030 0 1 {name=l139 lab=upper_fall}
C {lab_pin.sym} 1220 3000 0 1 {name=l140 lab=vdd}
T {small, carries no dc current} 1160 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MS6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3000 0 0 {name=l141 lab=wide_b}
C {lab_pin.sym} 1620 2970 0 1 {name=l142 lab=upper_fall}
C {lab_pin.sym} 1620 3030 0 1 {name=l143 lab=vh_fall}
C {lab_pin.sym} 1620 3000 0 1 {name=l144 lab=vss}
T {small, carries no dc current} 1560 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=MS6P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3000 0 0 {name=l145 lab=wide}
C {lab_pin.sym} 2020 2970 0 1 {name=l146 lab=vh_fall}
C {lab_pin.sym} 2020 3030 0 1 {name=l147 lab=upper_fall}
C {lab_pin.sym} 2020 3000 0 1 {name=l148 lab=vdd}
T {small, carries no dc current} 1960 3055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MS7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=l149 lab=wide}
C {lab_pin.sym} 20 3170 0 1 {name=l150 lab=upper_rise}
C {lab_pin.sym} 20 3230 0 1 {name=l151 lab=vmax_rise}
C {lab_pin.sym} 20 3200 0 1 {name=l152 lab=vss}
T {small, carries no dc current} -40 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MS7P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3200 0 0 {name=l153 lab=wide_b}
C {lab_pin.sym} 420 3170 0 1 {name=l154 lab=vmax_rise}
C {lab_pin.sym} 420 3230 0 1 {name=l155 lab=upper_rise}
C {lab_pin.sym} 420 3200 0 1 {name=l156 lab=vdd}
T {small, carries no dc current} 360 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MS8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3200 0 0 {name=l157 lab=wide_b}
C {lab_pin.sym} 820 3170 0 1 {name=l158 lab=upper_rise}
C {lab_pin.sym} 820 3230 0 1 {name=l159 lab=vh_rise}
C {lab_pin.sym} 820 3200 0 1 {name=l160 lab=vss}
T {small, carries no dc current} 760 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MS8P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3200 0 0 {name=l161 lab=wide}
C {lab_pin.sym} 1220 3170 0 1 {name=l162 lab=vh_rise}
C {lab_pin.sym} 1220 3230 0 1 {name=l163 lab=upper_rise}
C {lab_pin.sym} 1220 3200 0 1 {name=l164 lab=vdd}
T {small, carries no dc current} 1160 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=MS9N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3200 0 0 {name=l165 lab=vc_lo_b}
C {lab_pin.sym} 1620 3170 0 1 {name=l166 lab=lower_ref}
C {lab_pin.sym} 1620 3230 0 1 {name=l167 lab=lower_fall}
C {lab_pin.sym} 1620 3200 0 1 {name=l168 lab=vss}
T {small, carries no dc current} 1560 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=MS9P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3200 0 0 {name=l169 lab=vc_lo}
C {lab_pin.sym} 2020 3170 0 1 {name=l170 lab=lower_fall}
C {lab_pin.sym} 2020 3230 0 1 {name=l171 lab=lower_ref}
C {lab_pin.sym} 2020 3200 0 1 {name=l172 lab=vdd}
T {small, carries no dc current} 1960 3255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MS10N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3400 0 0 {name=l173 lab=vc_lo}
C {lab_pin.sym} 20 3370 0 1 {name=l174 lab=lower_ref}
C {lab_pin.sym} 20 3430 0 1 {name=l175 lab=lower_rise}
C {lab_pin.sym} 20 3400 0 1 {name=l176 lab=vss}
T {small, carries no dc current} -40 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3400 0 0 {name=MS10P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3400 0 0 {name=l177 lab=vc_lo_b}
C {lab_pin.sym} 420 3370 0 1 {name=l178 lab=lower_rise}
C {lab_pin.sym} 420 3430 0 1 {name=l179 lab=lower_ref}
C {lab_pin.sym} 420 3400 0 1 {name=l180 lab=vdd}
T {small, carries no dc current} 360 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3400 0 0 {name=MS11N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3400 0 0 {name=l181 lab=vc_hi_b}
C {lab_pin.sym} 820 3370 0 1 {name=l182 lab=upper_ref}
C {lab_pin.sym} 820 3430 0 1 {name=l183 lab=upper_rise}
C {lab_pin.sym} 820 3400 0 1 {name=l184 lab=vss}
T {small, carries no dc current} 760 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MS11P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3400 0 0 {name=l185 lab=vc_hi}
C {lab_pin.sym} 1220 3370 0 1 {name=l186 lab=upper_rise}
C {lab_pin.sym} 1220 3430 0 1 {name=l187 lab=upper_ref}
C {lab_pin.sym} 1220 3400 0 1 {name=l188 lab=vdd}
T {small, carries no dc current} 1160 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3400 0 0 {name=MS12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3400 0 0 {name=l189 lab=vc_hi}
C {lab_pin.sym} 1620 3370 0 1 {name=l190 lab=upper_ref}
C {lab_pin.sym} 1620 3430 0 1 {name=l191 lab=upper_fall}
C {lab_pin.sym} 1620 3400 0 1 {name=l192 lab=vss}
T {small, carries no dc current} 1560 3455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3400 0 0 {name=MS12P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3400 0 0 {name=l193 lab=vc_hi_b}
C {lab_pin.sym} 2020 3370 0 1 {name=l194 lab=upper_fall}
C {lab_pin.sym} 2020 3430 0 1 {name=l195 lab=upper_ref}
C {lab_pin.sym} 2020 3400 0 1 {name=l196 lab=vdd}
T {small, carries no dc current} 1960 3455 0 0 0.2 0.2 {}
