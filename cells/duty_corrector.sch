v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=duty6}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=duty5}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=duty4}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=duty3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=duty2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=duty1}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=duty0}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=vcn}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=vcp}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=66u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=psrc_trim}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage one, eleven times the cell's} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=33u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=nsrc_trim}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {stage one, eleven times the cell's} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPBASE l=0.26u w=0.55u ng=1 m=400 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vcp}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=base_p}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=psrc_trim}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {fixed share, same unit as a leg} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPBASESWITCH l=0.13u w=0.55u ng=1 m=400 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=base_p}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {always on, same stack as a leg} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNBASE l=0.26u w=0.15u ng=1 m=400 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=base_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=nsrc_trim}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {fixed share, same unit as a leg} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNBASESWITCH l=0.13u w=0.15u ng=1 m=400 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=base_n}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {always on, same stack as a leg} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPLEG0 l=0.26u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=vcp}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 lab=leg_p0}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=psrc_trim}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {weight 1, on while duty0 is low} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPSWITCH0 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=duty0}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=leg_p0}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {switch at the rail} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNLEG0 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=leg_n0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=nsrc_trim}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {weight 1, on while duty0 is high} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MNSWITCH0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 260 0 0 {name=l37 lab=duty0}
C {lab_pin.sym} 320 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=leg_n0}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=vss}
T {switch at the rail} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPLEG1 l=0.26u w=0.55u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=leg_p1}
C {lab_pin.sym} 620 290 0 0 {name=l43 lab=psrc_trim}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=vdd}
T {weight 2, on while duty1 is low} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MPSWITCH1 l=0.13u w=0.55u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 260 0 0 {name=l45 lab=duty1}
C {lab_pin.sym} 920 230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 920 290 0 0 {name=l47 lab=leg_p1}
C {lab_pin.sym} 920 260 0 0 {name=l48 lab=vdd}
T {switch at the rail} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNLEG1 l=0.26u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l49 lab=vcn}
C {lab_pin.sym} 1220 290 0 0 {name=l50 lab=leg_n1}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=nsrc_trim}
C {lab_pin.sym} 1220 260 0 0 {name=l52 lab=vss}
T {weight 2, on while duty1 is high} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNSWITCH1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 260 0 0 {name=l53 lab=duty1}
C {lab_pin.sym} 1520 290 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=leg_n1}
C {lab_pin.sym} 1520 260 0 0 {name=l56 lab=vss}
T {switch at the rail} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPLEG2 l=0.26u w=0.55u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 260 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} 1820 230 0 0 {name=l58 lab=leg_p2}
C {lab_pin.sym} 1820 290 0 0 {name=l59 lab=psrc_trim}
C {lab_pin.sym} 1820 260 0 0 {name=l60 lab=vdd}
T {weight 4, on while duty2 is low} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPSWITCH2 l=0.13u w=0.55u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 260 0 0 {name=l61 lab=duty2}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2120 290 0 0 {name=l63 lab=leg_p2}
C {lab_pin.sym} 2120 260 0 0 {name=l64 lab=vdd}
T {switch at the rail} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNLEG2 l=0.26u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 20 550 0 0 {name=l66 lab=leg_n2}
C {lab_pin.sym} 20 490 0 0 {name=l67 lab=nsrc_trim}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {weight 4, on while duty2 is high} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNSWITCH2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l69 lab=duty2}
C {lab_pin.sym} 320 550 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 320 490 0 0 {name=l71 lab=leg_n2}
C {lab_pin.sym} 320 520 0 0 {name=l72 lab=vss}
T {switch at the rail} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MPLEG3 l=0.26u w=0.55u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 520 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 620 490 0 0 {name=l74 lab=leg_p3}
C {lab_pin.sym} 620 550 0 0 {name=l75 lab=psrc_trim}
C {lab_pin.sym} 620 520 0 0 {name=l76 lab=vdd}
T {weight 8, on while duty3 is low} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPSWITCH3 l=0.13u w=0.55u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l77 lab=duty3}
C {lab_pin.sym} 920 490 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 920 550 0 0 {name=l79 lab=leg_p3}
C {lab_pin.sym} 920 520 0 0 {name=l80 lab=vdd}
T {switch at the rail} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNLEG3 l=0.26u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l81 lab=vcn}
C {lab_pin.sym} 1220 550 0 0 {name=l82 lab=leg_n3}
C {lab_pin.sym} 1220 490 0 0 {name=l83 lab=nsrc_trim}
C {lab_pin.sym} 1220 520 0 0 {name=l84 lab=vss}
T {weight 8, on while duty3 is high} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNSWITCH3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 520 0 0 {name=l85 lab=duty3}
C {lab_pin.sym} 1520 550 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 490 0 0 {name=l87 lab=leg_n3}
C {lab_pin.sym} 1520 520 0 0 {name=l88 lab=vss}
T {switch at the rail} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPLEG4 l=0.26u w=0.55u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 520 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 1820 490 0 0 {name=l90 lab=leg_p4}
C {lab_pin.sym} 1820 550 0 0 {name=l91 lab=psrc_trim}
C {lab_pin.sym} 1820 520 0 0 {name=l92 lab=vdd}
T {weight 16, on while duty4 is low} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPSWITCH4 l=0.13u w=0.55u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 520 0 0 {name=l93 lab=duty4}
C {lab_pin.sym} 2120 490 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2120 550 0 0 {name=l95 lab=leg_p4}
C {lab_pin.sym} 2120 520 0 0 {name=l96 lab=vdd}
T {switch at the rail} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNLEG4 l=0.26u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} 20 810 0 0 {name=l98 lab=leg_n4}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=nsrc_trim}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=vss}
T {weight 16, on while duty4 is high} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MNSWITCH4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 780 0 0 {name=l101 lab=duty4}
C {lab_pin.sym} 320 810 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 320 750 0 0 {name=l103 lab=leg_n4}
C {lab_pin.sym} 320 780 0 0 {name=l104 lab=vss}
T {switch at the rail} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MPLEG5 l=0.26u w=0.55u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 780 0 0 {name=l105 lab=vcp}
C {lab_pin.sym} 620 750 0 0 {name=l106 lab=leg_p5}
C {lab_pin.sym} 620 810 0 0 {name=l107 lab=psrc_trim}
C {lab_pin.sym} 620 780 0 0 {name=l108 lab=vdd}
T {weight 32, on while duty5 is low} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MPSWITCH5 l=0.13u w=0.55u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 780 0 0 {name=l109 lab=duty5}
C {lab_pin.sym} 920 750 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 920 810 0 0 {name=l111 lab=leg_p5}
C {lab_pin.sym} 920 780 0 0 {name=l112 lab=vdd}
T {switch at the rail} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNLEG5 l=0.26u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 780 0 0 {name=l113 lab=vcn}
C {lab_pin.sym} 1220 810 0 0 {name=l114 lab=leg_n5}
C {lab_pin.sym} 1220 750 0 0 {name=l115 lab=nsrc_trim}
C {lab_pin.sym} 1220 780 0 0 {name=l116 lab=vss}
T {weight 32, on while duty5 is high} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNSWITCH5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 780 0 0 {name=l117 lab=duty5}
C {lab_pin.sym} 1520 810 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1520 750 0 0 {name=l119 lab=leg_n5}
C {lab_pin.sym} 1520 780 0 0 {name=l120 lab=vss}
T {switch at the rail} 1540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPLEG6 l=0.26u w=0.55u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 780 0 0 {name=l121 lab=vcp}
C {lab_pin.sym} 1820 750 0 0 {name=l122 lab=leg_p6}
C {lab_pin.sym} 1820 810 0 0 {name=l123 lab=psrc_trim}
C {lab_pin.sym} 1820 780 0 0 {name=l124 lab=vdd}
T {weight 64, on while duty6 is low} 1840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPSWITCH6 l=0.13u w=0.55u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 780 0 0 {name=l125 lab=duty6}
C {lab_pin.sym} 2120 750 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2120 810 0 0 {name=l127 lab=leg_p6}
C {lab_pin.sym} 2120 780 0 0 {name=l128 lab=vdd}
T {switch at the rail} 2140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNLEG6 l=0.26u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l129 lab=vcn}
C {lab_pin.sym} 20 1070 0 0 {name=l130 lab=leg_n6}
C {lab_pin.sym} 20 1010 0 0 {name=l131 lab=nsrc_trim}
C {lab_pin.sym} 20 1040 0 0 {name=l132 lab=vss}
T {weight 64, on while duty6 is high} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MNSWITCH6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1040 0 0 {name=l133 lab=duty6}
C {lab_pin.sym} 320 1070 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 320 1010 0 0 {name=l135 lab=leg_n6}
C {lab_pin.sym} 320 1040 0 0 {name=l136 lab=vss}
T {switch at the rail} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MPNEXT l=0.13u w=6u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1040 0 0 {name=l137 lab=mid}
C {lab_pin.sym} 620 1010 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 620 1070 0 0 {name=l139 lab=next_dummy}
C {lab_pin.sym} 620 1040 0 0 {name=l140 lab=vdd}
T {stage two's share of the cell load} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MNNEXT l=0.13u w=3u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1040 0 0 {name=l141 lab=mid}
C {lab_pin.sym} 920 1070 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 920 1010 0 0 {name=l143 lab=next_dummy}
C {lab_pin.sym} 920 1040 0 0 {name=l144 lab=vss}
T {stage two's share of the cell load} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPTAPDUMMY l=0.13u w=1u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 0 {name=l145 lab=mid}
C {lab_pin.sym} 1220 1010 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1220 1070 0 0 {name=l147 lab=tap_dummy}
C {lab_pin.sym} 1220 1040 0 0 {name=l148 lab=vdd}
T {the cell's balance tap} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNTAPDUMMY l=0.13u w=0.5u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 0 {name=l149 lab=mid}
C {lab_pin.sym} 1520 1070 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1520 1010 0 0 {name=l151 lab=tap_dummy}
C {lab_pin.sym} 1520 1040 0 0 {name=l152 lab=vss}
T {the cell's balance tap} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MPCOMBINERDUMMY l=0.16u w=2.35u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1040 0 0 {name=l153 lab=mid}
C {lab_pin.sym} 1820 1010 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1820 1070 0 0 {name=l155 lab=combiner_dummy}
C {lab_pin.sym} 1820 1040 0 0 {name=l156 lab=vdd}
T {the cell's combiner copy} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MNCOMBINERDUMMY l=0.16u w=0.75u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1040 0 0 {name=l157 lab=mid}
C {lab_pin.sym} 2120 1070 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2120 1010 0 0 {name=l159 lab=combiner_dummy}
C {lab_pin.sym} 2120 1040 0 0 {name=l160 lab=vss}
T {the cell's combiner copy} 2140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPS l=0.26u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l161 lab=vcp}
C {lab_pin.sym} 20 1270 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l163 lab=psrc}
C {lab_pin.sym} 20 1300 0 0 {name=l164 lab=vdd}
T {the cell's starving pair} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MNS l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l165 lab=vcn}
C {lab_pin.sym} 320 1330 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 320 1270 0 0 {name=l167 lab=nsrc}
C {lab_pin.sym} 320 1300 0 0 {name=l168 lab=vss}
T {the cell's starving pair} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l169 lab=mid}
C {lab_pin.sym} 620 1270 0 0 {name=l170 lab=psrc}
C {lab_pin.sym} 620 1330 0 0 {name=l171 lab=out}
C {lab_pin.sym} 620 1300 0 0 {name=l172 lab=vdd}
T {stage two, the cell's} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l173 lab=mid}
C {lab_pin.sym} 920 1330 0 0 {name=l174 lab=nsrc}
C {lab_pin.sym} 920 1270 0 0 {name=l175 lab=out}
C {lab_pin.sym} 920 1300 0 0 {name=l176 lab=vss}
T {stage two, the cell's} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPOUTDUMMY l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l177 lab=out}
C {lab_pin.sym} 1220 1270 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1220 1330 0 0 {name=l179 lab=out_dummy}
C {lab_pin.sym} 1220 1300 0 0 {name=l180 lab=vdd}
T {the next cell's input less the ref pin} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNOUTDUMMY l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l181 lab=out}
C {lab_pin.sym} 1520 1330 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1520 1270 0 0 {name=l183 lab=out_dummy}
C {lab_pin.sym} 1520 1300 0 0 {name=l184 lab=vss}
T {the next cell's input less the ref pin} 1540 1340 0 0 0.2 0.2 {}
