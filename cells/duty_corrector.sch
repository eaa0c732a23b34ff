v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=in}
C {opin.sym} -400 -340 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=duty5}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=duty4}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=duty3}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=duty2}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=duty1}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=duty0}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=driven}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {drives the gates of 220 legs} 60 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=driven}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {drives the gates of 220 legs} 60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=0.22u ng=1 m=140 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=driven}
C {lab_pin.sym} 320 -270 0 0 {name=l10 lab=trimmed}
C {lab_pin.sym} 320 -330 0 0 {name=l11 lab=base_p}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vdd}
T {fixed share, 140 units against 63 trimmed} 360 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 l=0.13u w=0.22u ng=1 m=140 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 -70 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 320 -130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
T {always on, same stack as a leg} 360 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=driven}
C {lab_pin.sym} 320 70 0 0 {name=l18 lab=trimmed}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=base_n}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=vss}
T {fixed share, sized with MP2 for the code 32 duty} 360 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 270 0 0 {name=l22 lab=base_n}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {always on, same stack as a leg} 360 275 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -700 0 0 {name=l25 sig_type=std_logic lab=duty0}
C {lab_pin.sym} 640 -700 2 0 {name=l26 sig_type=std_logic lab=duty0_b}
T {static, min size} 540 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP4 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l27 lab=driven}
C {lab_pin.sym} 620 -270 0 0 {name=l28 lab=trimmed}
C {lab_pin.sym} 620 -330 0 0 {name=l29 lab=leg_p0}
C {lab_pin.sym} 620 -300 0 0 {name=l30 lab=vdd}
T {weight 1, speeds the rising edge} 660 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP5 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l31 lab=duty0_b}
C {lab_pin.sym} 620 -70 0 0 {name=l32 lab=leg_p0}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l34 lab=vdd}
T {switch at the rail, no charge onto trimmed} 660 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l35 lab=driven}
C {lab_pin.sym} 620 70 0 0 {name=l36 lab=trimmed}
C {lab_pin.sym} 620 130 0 0 {name=l37 lab=leg_n0}
C {lab_pin.sym} 620 100 0 0 {name=l38 lab=vss}
T {weight 1, slows the falling edge when off} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l39 lab=duty0_b}
C {lab_pin.sym} 620 270 0 0 {name=l40 lab=leg_n0}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
T {switch at the rail, no charge onto trimmed} 660 275 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -700 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -700 0 0 {name=l43 sig_type=std_logic lab=duty1}
C {lab_pin.sym} 940 -700 2 0 {name=l44 sig_type=std_logic lab=duty1_b}
T {static, min size} 840 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP6 l=0.13u w=0.22u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l45 lab=driven}
C {lab_pin.sym} 920 -270 0 0 {name=l46 lab=trimmed}
C {lab_pin.sym} 920 -330 0 0 {name=l47 lab=leg_p1}
C {lab_pin.sym} 920 -300 0 0 {name=l48 lab=vdd}
T {weight 2, speeds the rising edge} 960 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP7 l=0.13u w=0.22u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l49 lab=duty1_b}
C {lab_pin.sym} 920 -70 0 0 {name=l50 lab=leg_p1}
C {lab_pin.sym} 920 -130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l52 lab=vdd}
T {switch at the rail, no charge onto trimmed} 960 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l53 lab=driven}
C {lab_pin.sym} 920 70 0 0 {name=l54 lab=trimmed}
C {lab_pin.sym} 920 130 0 0 {name=l55 lab=leg_n1}
C {lab_pin.sym} 920 100 0 0 {name=l56 lab=vss}
T {weight 2, slows the falling edge when off} 960 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l57 lab=duty1_b}
C {lab_pin.sym} 920 270 0 0 {name=l58 lab=leg_n1}
C {lab_pin.sym} 920 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l60 lab=vss}
T {switch at the rail, no charge onto trimmed} 960 275 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -700 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -700 0 0 {name=l61 sig_type=std_logic lab=duty2}
C {lab_pin.sym} 1240 -700 2 0 {name=l62 sig_type=std_logic lab=duty2_b}
T {static, min size} 1140 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP8 l=0.13u w=0.22u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l63 lab=driven}
C {lab_pin.sym} 1220 -270 0 0 {name=l64 lab=trimmed}
C {lab_pin.sym} 1220 -330 0 0 {name=l65 lab=leg_p2}
C {lab_pin.sym} 1220 -300 0 0 {name=l66 lab=vdd}
T {weight 4, speeds the rising edge} 1260 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP9 l=0.13u w=0.22u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l67 lab=duty2_b}
C {lab_pin.sym} 1220 -70 0 0 {name=l68 lab=leg_p2}
C {lab_pin.sym} 1220 -130 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l70 lab=vdd}
T {switch at the rail, no charge onto trimmed} 1260 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l71 lab=driven}
C {lab_pin.sym} 1220 70 0 0 {name=l72 lab=trimmed}
C {lab_pin.sym} 1220 130 0 0 {name=l73 lab=leg_n2}
C {lab_pin.sym} 1220 100 0 0 {name=l74 lab=vss}
T {weight 4, slows the falling edge when off} 1260 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l75 lab=duty2_b}
C {lab_pin.sym} 1220 270 0 0 {name=l76 lab=leg_n2}
C {lab_pin.sym} 1220 330 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l78 lab=vss}
T {switch at the rail, no charge onto trimmed} 1260 275 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -700 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 -700 0 0 {name=l79 sig_type=std_logic lab=duty3}
C {lab_pin.sym} 1540 -700 2 0 {name=l80 sig_type=std_logic lab=duty3_b}
T {static, min size} 1440 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP10 l=0.13u w=0.22u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l81 lab=driven}
C {lab_pin.sym} 1520 -270 0 0 {name=l82 lab=trimmed}
C {lab_pin.sym} 1520 -330 0 0 {name=l83 lab=leg_p3}
C {lab_pin.sym} 1520 -300 0 0 {name=l84 lab=vdd}
T {weight 8, speeds the rising edge} 1560 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP11 l=0.13u w=0.22u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l85 lab=duty3_b}
C {lab_pin.sym} 1520 -70 0 0 {name=l86 lab=leg_p3}
C {lab_pin.sym} 1520 -130 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 -100 0 0 {name=l88 lab=vdd}
T {switch at the rail, no charge onto trimmed} 1560 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l89 lab=driven}
C {lab_pin.sym} 1520 70 0 0 {name=l90 lab=trimmed}
C {lab_pin.sym} 1520 130 0 0 {name=l91 lab=leg_n3}
C {lab_pin.sym} 1520 100 0 0 {name=l92 lab=vss}
T {weight 8, slows the falling edge when off} 1560 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l93 lab=duty3_b}
C {lab_pin.sym} 1520 270 0 0 {name=l94 lab=leg_n3}
C {lab_pin.sym} 1520 330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l96 lab=vss}
T {switch at the rail, no charge onto trimmed} 1560 275 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 -700 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 -700 0 0 {name=l97 sig_type=std_logic lab=duty4}
C {lab_pin.sym} 1840 -700 2 0 {name=l98 sig_type=std_logic lab=duty4_b}
T {static, min size} 1740 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MP12 l=0.13u w=0.22u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l99 lab=driven}
C {lab_pin.sym} 1820 -270 0 0 {name=l100 lab=trimmed}
C {lab_pin.sym} 1820 -330 0 0 {name=l101 lab=leg_p4}
C {lab_pin.sym} 1820 -300 0 0 {name=l102 lab=vdd}
T {weight 16, speeds the rising edge} 1860 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP13 l=0.13u w=0.22u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l103 lab=duty4_b}
C {lab_pin.sym} 1820 -70 0 0 {name=l104 lab=leg_p4}
C {lab_pin.sym} 1820 -130 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l106 lab=vdd}
T {switch at the rail, no charge onto trimmed} 1860 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l107 lab=driven}
C {lab_pin.sym} 1820 70 0 0 {name=l108 lab=trimmed}
C {lab_pin.sym} 1820 130 0 0 {name=l109 lab=leg_n4}
C {lab_pin.sym} 1820 100 0 0 {name=l110 lab=vss}
T {weight 16, slows the falling edge when off} 1860 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l111 lab=duty4_b}
C {lab_pin.sym} 1820 270 0 0 {name=l112 lab=leg_n4}
C {lab_pin.sym} 1820 330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l114 lab=vss}
T {switch at the rail, no charge onto trimmed} 1860 275 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 -700 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 -700 0 0 {name=l115 sig_type=std_logic lab=duty5}
C {lab_pin.sym} 2140 -700 2 0 {name=l116 sig_type=std_logic lab=duty5_b}
T {static, min size} 2040 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP14 l=0.13u w=0.22u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l117 lab=driven}
C {lab_pin.sym} 2120 -270 0 0 {name=l118 lab=trimmed}
C {lab_pin.sym} 2120 -330 0 0 {name=l119 lab=leg_p5}
C {lab_pin.sym} 2120 -300 0 0 {name=l120 lab=vdd}
T {weight 32, speeds the rising edge} 2160 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MP15 l=0.13u w=0.22u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l121 lab=duty5_b}
C {lab_pin.sym} 2120 -70 0 0 {name=l122 lab=leg_p5}
C {lab_pin.sym} 2120 -130 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2120 -100 0 0 {name=l124 lab=vdd}
T {switch at the rail, no charge onto trimmed} 2160 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MN14 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l125 lab=driven}
C {lab_pin.sym} 2120 70 0 0 {name=l126 lab=trimmed}
C {lab_pin.sym} 2120 130 0 0 {name=l127 lab=leg_n5}
C {lab_pin.sym} 2120 100 0 0 {name=l128 lab=vss}
T {weight 32, slows the falling edge when off} 2160 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l129 lab=duty5_b}
C {lab_pin.sym} 2120 270 0 0 {name=l130 lab=leg_n5}
C {lab_pin.sym} 2120 330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l132 lab=vss}
T {switch at the rail, no charge onto trimmed} 2160 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l133 lab=trimmed}
C {lab_pin.sym} 2500 30 0 0 {name=l134 lab=vss}
T {about 300 fF, sets the edge that the legs trim} 2560 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l135 lab=trimmed}
C {lab_pin.sym} 2820 30 0 0 {name=l136 lab=restored}
C {lab_pin.sym} 2820 -30 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l138 lab=vdd}
T {threshold near mid-rail for the slow ramp} 2860 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 200 0 0 {name=l139 lab=trimmed}
C {lab_pin.sym} 2820 170 0 0 {name=l140 lab=restored}
C {lab_pin.sym} 2820 230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l142 lab=vss}
T {threshold near mid-rail for the slow ramp} 2860 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MP17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 0 0 0 {name=l143 lab=restored}
C {lab_pin.sym} 3120 30 0 0 {name=l144 lab=out}
C {lab_pin.sym} 3120 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3120 0 0 0 {name=l146 lab=vdd}
T {sharp edge into the line's input inverter} 3160 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=MN17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 200 0 0 {name=l147 lab=restored}
C {lab_pin.sym} 3120 170 0 0 {name=l148 lab=out}
C {lab_pin.sym} 3120 230 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 3120 200 0 0 {name=l150 lab=vss}
T {sharp edge into the line's input inverter} 3160 175 0 0 0.2 0.2 {}
