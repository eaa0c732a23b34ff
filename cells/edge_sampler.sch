v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=complement0}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=sense8}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=sense16}
C {opin.sym} -400 -280 0 0 {name=p4 lab=d_line}
C {opin.sym} -400 -250 0 0 {name=p5 lab=d_front}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=true8}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=sense8}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {copy of the combiner's pass gate, passes the rising edge} 40 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 340 -30 0 0 {name=l6 lab=true8}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=sense8}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {copy of the combiner's pass gate} 360 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=sense8}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=complement8}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {copy of the combiner's complement inverter} 680 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=sense8}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=complement8}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {copy of the combiner's complement inverter} 1000 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=true8}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=complement8}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {copy of the combiner's weak pair} 1320 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=true8}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 lab=complement8}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {copy of the combiner's weak pair} 1640 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 0 0 0 {name=l25 lab=complement8}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=true8}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {copy of the combiner's weak pair} 1960 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l29 lab=complement8}
C {lab_pin.sym} 2260 -30 0 0 {name=l30 lab=true8}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {copy of the combiner's weak pair} 2280 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 0 0 0 {name=l33 lab=true8}
C {lab_pin.sym} 2580 30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2580 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l36 lab=vdd}
T {the combiner's four pmos gate legs of the XOR tree} 2600 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 0 0 0 {name=l37 lab=true8}
C {lab_pin.sym} 2900 -30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2900 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2900 0 0 0 {name=l40 lab=vss}
T {the combiner's four nmos gate legs of the XOR tree} 2920 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP6 l=0.13u w=0.8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l41 lab=complement8}
C {lab_pin.sym} 3220 30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 3220 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l44 lab=vdd}
T {the combiner's four pmos gate legs of the XOR tree} 3240 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 0 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 0 0 0 {name=l45 lab=complement8}
C {lab_pin.sym} 3540 -30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 3540 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3540 0 0 0 {name=l48 lab=vss}
T {the combiner's four nmos gate legs of the XOR tree} 3560 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MP7 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 0 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 3860 30 0 0 {name=l50 lab=true16}
C {lab_pin.sym} 3860 -30 0 0 {name=l51 lab=sense16}
C {lab_pin.sym} 3860 0 0 0 {name=l52 lab=vdd}
T {copy of the combiner's pass gate, passes the rising edge} 3880 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 0 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 0 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 4180 -30 0 0 {name=l54 lab=true16}
C {lab_pin.sym} 4180 30 0 0 {name=l55 lab=sense16}
C {lab_pin.sym} 4180 0 0 0 {name=l56 lab=vss}
T {copy of the combiner's pass gate} 4200 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 0 0 0 {name=MP8 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 0 0 0 {name=l57 lab=sense16}
C {lab_pin.sym} 4500 30 0 0 {name=l58 lab=complement16}
C {lab_pin.sym} 4500 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 4500 0 0 0 {name=l60 lab=vdd}
T {copy of the combiner's complement inverter} 4520 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN8 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l61 lab=sense16}
C {lab_pin.sym} 4820 -30 0 0 {name=l62 lab=complement16}
C {lab_pin.sym} 4820 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 4820 0 0 0 {name=l64 lab=vss}
T {copy of the combiner's complement inverter} 4840 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l65 lab=true16}
C {lab_pin.sym} 20 230 0 0 {name=l66 lab=complement16}
C {lab_pin.sym} 20 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l68 lab=vdd}
T {copy of the combiner's weak pair} 40 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l69 lab=true16}
C {lab_pin.sym} 340 170 0 0 {name=l70 lab=complement16}
C {lab_pin.sym} 340 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l72 lab=vss}
T {copy of the combiner's weak pair} 360 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l73 lab=complement16}
C {lab_pin.sym} 660 230 0 0 {name=l74 lab=true16}
C {lab_pin.sym} 660 170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l76 lab=vdd}
T {copy of the combiner's weak pair} 680 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l77 lab=complement16}
C {lab_pin.sym} 980 170 0 0 {name=l78 lab=true16}
C {lab_pin.sym} 980 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l80 lab=vss}
T {copy of the combiner's weak pair} 1000 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l81 lab=true16}
C {lab_pin.sym} 1300 230 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1300 170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1300 200 0 0 {name=l84 lab=vdd}
T {the combiner's four pmos gate legs of the XOR tree} 1320 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l85 lab=true16}
C {lab_pin.sym} 1620 170 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1620 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l88 lab=vss}
T {the combiner's four nmos gate legs of the XOR tree} 1640 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MP12 l=0.13u w=0.8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 200 0 0 {name=l89 lab=complement16}
C {lab_pin.sym} 1940 230 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1940 170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1940 200 0 0 {name=l92 lab=vdd}
T {the combiner's four pmos gate legs of the XOR tree} 1960 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MN12 l=0.13u w=0.4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 200 0 0 {name=l93 lab=complement16}
C {lab_pin.sym} 2260 170 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2260 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2260 200 0 0 {name=l96 lab=vss}
T {the combiner's four nmos gate legs of the XOR tree} 2280 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 200 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 200 0 0 {name=l97 lab=complement16}
C {lab_pin.sym} 2580 230 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 2580 170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2580 200 0 0 {name=l100 lab=vdd}
T {arbiter input on the one copy node that races nothing} 2600 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=MN13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 200 0 0 {name=l101 lab=complement16}
C {lab_pin.sym} 2900 170 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2900 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2900 200 0 0 {name=l104 lab=vss}
T {arbiter input on the one copy node that races nothing} 2920 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MN14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 200 0 0 {name=l105 lab=front_mutex_b}
C {lab_pin.sym} 3220 170 0 0 {name=l106 lab=front_stack_a}
C {lab_pin.sym} 3220 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3220 200 0 0 {name=l108 lab=vss}
T {cross-coupled input at the rail end, wide for matching and a fast resolve} 3240 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 200 0 0 {name=MN15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 200 0 0 {name=l109 lab=complement0}
C {lab_pin.sym} 3540 170 0 0 {name=l110 lab=front_mutex_a}
C {lab_pin.sym} 3540 230 0 0 {name=l111 lab=front_stack_a}
C {lab_pin.sym} 3540 200 0 0 {name=l112 lab=vss}
T {wide request next to the output turns on early in the edge, which centres the null at mid-rail} 3560 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 200 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 200 0 0 {name=l113 lab=complement0}
C {lab_pin.sym} 3860 230 0 0 {name=l114 lab=front_mutex_a}
C {lab_pin.sym} 3860 170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3860 200 0 0 {name=l116 lab=vdd}
T {request pmos resets the mutex, kept narrow so the null stays near mid-rail} 3880 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 200 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 200 0 0 {name=l117 lab=front_mutex_b}
C {lab_pin.sym} 4180 230 0 0 {name=l118 lab=front_mutex_a}
C {lab_pin.sym} 4180 170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 4180 200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 200 0 0 {name=MN16 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 200 0 0 {name=l121 lab=front_mutex_a}
C {lab_pin.sym} 4500 170 0 0 {name=l122 lab=front_stack_b}
C {lab_pin.sym} 4500 230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 4500 200 0 0 {name=l124 lab=vss}
T {wider on the true side, which starts the slower pass-gate edge, to centre the null at mid-rail} 4520 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=MN17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 200 0 0 {name=l125 lab=true8}
C {lab_pin.sym} 4820 170 0 0 {name=l126 lab=front_mutex_b}
C {lab_pin.sym} 4820 230 0 0 {name=l127 lab=front_stack_b}
C {lab_pin.sym} 4820 200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l129 lab=true8}
C {lab_pin.sym} 20 430 0 0 {name=l130 lab=front_mutex_b}
C {lab_pin.sym} 20 370 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 400 0 0 {name=l133 lab=front_mutex_a}
C {lab_pin.sym} 340 430 0 0 {name=l134 lab=front_mutex_b}
C {lab_pin.sym} 340 370 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MP18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 400 0 0 {name=l137 lab=front_mutex_a}
C {lab_pin.sym} 660 430 0 0 {name=l138 lab=front_grant_a}
C {lab_pin.sym} 660 370 0 0 {name=l139 lab=front_mutex_b}
C {lab_pin.sym} 660 400 0 0 {name=l140 lab=vdd}
T {conducts only once the two NAND outputs part by a threshold} 680 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l141 lab=front_mutex_a}
C {lab_pin.sym} 980 370 0 0 {name=l142 lab=front_grant_a}
C {lab_pin.sym} 980 430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l144 lab=vss}
T {holds the grant low while both NAND outputs sit high} 1000 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MP19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 400 0 0 {name=l145 lab=front_mutex_b}
C {lab_pin.sym} 1300 430 0 0 {name=l146 lab=front_grant_b}
C {lab_pin.sym} 1300 370 0 0 {name=l147 lab=front_mutex_a}
C {lab_pin.sym} 1300 400 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l149 lab=front_mutex_b}
C {lab_pin.sym} 1620 370 0 0 {name=l150 lab=front_grant_b}
C {lab_pin.sym} 1620 430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 400 0 0 {name=l153 lab=front_grant_a}
C {lab_pin.sym} 1940 430 0 0 {name=l154 lab=front_set_b}
C {lab_pin.sym} 1940 370 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=l156 lab=vdd}
T {grant inverter, one on each side} 1960 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 400 0 0 {name=MN20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 400 0 0 {name=l157 lab=front_grant_a}
C {lab_pin.sym} 2260 370 0 0 {name=l158 lab=front_set_b}
C {lab_pin.sym} 2260 430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2260 400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 400 0 0 {name=MP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 400 0 0 {name=l161 lab=front_grant_b}
C {lab_pin.sym} 2580 430 0 0 {name=l162 lab=front_reset_b}
C {lab_pin.sym} 2580 370 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 400 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 400 0 0 {name=l165 lab=front_grant_b}
C {lab_pin.sym} 2900 370 0 0 {name=l166 lab=front_reset_b}
C {lab_pin.sym} 2900 430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2900 400 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 400 0 0 {name=l169 lab=front_set_b}
C {lab_pin.sym} 3220 370 0 0 {name=l170 lab=front_held_stack}
C {lab_pin.sym} 3220 430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l172 lab=vss}
T {set and reset latch holds the decision until the next race} 3240 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 400 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 400 0 0 {name=l173 lab=front_held_b}
C {lab_pin.sym} 3540 370 0 0 {name=l174 lab=front_held}
C {lab_pin.sym} 3540 430 0 0 {name=l175 lab=front_held_stack}
C {lab_pin.sym} 3540 400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 400 0 0 {name=MP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 400 0 0 {name=l177 lab=front_set_b}
C {lab_pin.sym} 3860 430 0 0 {name=l178 lab=front_held}
C {lab_pin.sym} 3860 370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3860 400 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 400 0 0 {name=MP23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 400 0 0 {name=l181 lab=front_held_b}
C {lab_pin.sym} 4180 430 0 0 {name=l182 lab=front_held}
C {lab_pin.sym} 4180 370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 4180 400 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 400 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 400 0 0 {name=l185 lab=front_reset_b}
C {lab_pin.sym} 4500 370 0 0 {name=l186 lab=front_held_b_stack}
C {lab_pin.sym} 4500 430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 4500 400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=MN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 400 0 0 {name=l189 lab=front_held}
C {lab_pin.sym} 4820 370 0 0 {name=l190 lab=front_held_b}
C {lab_pin.sym} 4820 430 0 0 {name=l191 lab=front_held_b_stack}
C {lab_pin.sym} 4820 400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l193 lab=front_reset_b}
C {lab_pin.sym} 20 630 0 0 {name=l194 lab=front_held_b}
C {lab_pin.sym} 20 570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MP25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 600 0 0 {name=l197 lab=front_held}
C {lab_pin.sym} 340 630 0 0 {name=l198 lab=front_held_b}
C {lab_pin.sym} 340 570 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MP26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 0 {name=l201 lab=front_held_b}
C {lab_pin.sym} 660 630 0 0 {name=l202 lab=d_front}
C {lab_pin.sym} 660 570 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l204 lab=vdd}
T {output inverter to the synchroniser, the same on both latch nodes} 680 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 600 0 0 {name=l205 lab=front_held_b}
C {lab_pin.sym} 980 570 0 0 {name=l206 lab=d_front}
C {lab_pin.sym} 980 630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 600 0 0 {name=l209 lab=front_held}
C {lab_pin.sym} 1300 630 0 0 {name=l210 lab=front_spare}
C {lab_pin.sym} 1300 570 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1300 600 0 0 {name=l212 lab=vdd}
T {dummy output inverter balances the latch} 1320 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l213 lab=front_held}
C {lab_pin.sym} 1620 570 0 0 {name=l214 lab=front_spare}
C {lab_pin.sym} 1620 630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MN28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 600 0 0 {name=l217 lab=line_mutex_b}
C {lab_pin.sym} 1940 570 0 0 {name=l218 lab=line_stack_a}
C {lab_pin.sym} 1940 630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=l220 lab=vss}
T {cross-coupled input at the rail end, wide for matching and a fast resolve} 1960 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MN29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 600 0 0 {name=l221 lab=complement8}
C {lab_pin.sym} 2260 570 0 0 {name=l222 lab=line_mutex_a}
C {lab_pin.sym} 2260 630 0 0 {name=l223 lab=line_stack_a}
C {lab_pin.sym} 2260 600 0 0 {name=l224 lab=vss}
T {wide request next to the output turns on early in the edge, which centres the null at mid-rail} 2280 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 600 0 0 {name=MP28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 600 0 0 {name=l225 lab=complement8}
C {lab_pin.sym} 2580 630 0 0 {name=l226 lab=line_mutex_a}
C {lab_pin.sym} 2580 570 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2580 600 0 0 {name=l228 lab=vdd}
T {request pmos resets the mutex, kept narrow so the null stays near mid-rail} 2600 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 600 0 0 {name=MP29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 600 0 0 {name=l229 lab=line_mutex_b}
C {lab_pin.sym} 2900 630 0 0 {name=l230 lab=line_mutex_a}
C {lab_pin.sym} 2900 570 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2900 600 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MN30 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 600 0 0 {name=l233 lab=line_mutex_a}
C {lab_pin.sym} 3220 570 0 0 {name=l234 lab=line_stack_b}
C {lab_pin.sym} 3220 630 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 3220 600 0 0 {name=l236 lab=vss}
T {trimmed apart from the front arbiter, whose null lies 1.2 ps higher at equal sizes} 3240 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 600 0 0 {name=MN31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 600 0 0 {name=l237 lab=true16}
C {lab_pin.sym} 3540 570 0 0 {name=l238 lab=line_mutex_b}
C {lab_pin.sym} 3540 630 0 0 {name=l239 lab=line_stack_b}
C {lab_pin.sym} 3540 600 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 600 0 0 {name=MP30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 600 0 0 {name=l241 lab=true16}
C {lab_pin.sym} 3860 630 0 0 {name=l242 lab=line_mutex_b}
C {lab_pin.sym} 3860 570 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 3860 600 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 600 0 0 {name=MP31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 600 0 0 {name=l245 lab=line_mutex_a}
C {lab_pin.sym} 4180 630 0 0 {name=l246 lab=line_mutex_b}
C {lab_pin.sym} 4180 570 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 4180 600 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 600 0 0 {name=MP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 600 0 0 {name=l249 lab=line_mutex_a}
C {lab_pin.sym} 4500 630 0 0 {name=l250 lab=line_grant_a}
C {lab_pin.sym} 4500 570 0 0 {name=l251 lab=line_mutex_b}
C {lab_pin.sym} 4500 600 0 0 {name=l252 lab=vdd}
T {conducts only once the two NAND outputs part by a threshold} 4520 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 600 0 0 {name=MN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 600 0 0 {name=l253 lab=line_mutex_a}
C {lab_pin.sym} 4820 570 0 0 {name=l254 lab=line_grant_a}
C {lab_pin.sym} 4820 630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 4820 600 0 0 {name=l256 lab=vss}
T {holds the grant low while both NAND outputs sit high} 4840 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l257 lab=line_mutex_b}
C {lab_pin.sym} 20 830 0 0 {name=l258 lab=line_grant_b}
C {lab_pin.sym} 20 770 0 0 {name=l259 lab=line_mutex_a}
C {lab_pin.sym} 20 800 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MN33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 800 0 0 {name=l261 lab=line_mutex_b}
C {lab_pin.sym} 340 770 0 0 {name=l262 lab=line_grant_b}
C {lab_pin.sym} 340 830 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MP34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 800 0 0 {name=l265 lab=line_grant_a}
C {lab_pin.sym} 660 830 0 0 {name=l266 lab=line_set_b}
C {lab_pin.sym} 660 770 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l268 lab=vdd}
T {grant inverter, one on each side} 680 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MN34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 800 0 0 {name=l269 lab=line_grant_a}
C {lab_pin.sym} 980 770 0 0 {name=l270 lab=line_set_b}
C {lab_pin.sym} 980 830 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MP35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 800 0 0 {name=l273 lab=line_grant_b}
C {lab_pin.sym} 1300 830 0 0 {name=l274 lab=line_reset_b}
C {lab_pin.sym} 1300 770 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1300 800 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l277 lab=line_grant_b}
C {lab_pin.sym} 1620 770 0 0 {name=l278 lab=line_reset_b}
C {lab_pin.sym} 1620 830 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MN36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 800 0 0 {name=l281 lab=line_set_b}
C {lab_pin.sym} 1940 770 0 0 {name=l282 lab=line_held_stack}
C {lab_pin.sym} 1940 830 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1940 800 0 0 {name=l284 lab=vss}
T {set and reset latch holds the decision until the next race} 1960 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 800 0 0 {name=MN37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 800 0 0 {name=l285 lab=line_held_b}
C {lab_pin.sym} 2260 770 0 0 {name=l286 lab=line_held}
C {lab_pin.sym} 2260 830 0 0 {name=l287 lab=line_held_stack}
C {lab_pin.sym} 2260 800 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 800 0 0 {name=MP36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 800 0 0 {name=l289 lab=line_set_b}
C {lab_pin.sym} 2580 830 0 0 {name=l290 lab=line_held}
C {lab_pin.sym} 2580 770 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 2580 800 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 800 0 0 {name=MP37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 800 0 0 {name=l293 lab=line_held_b}
C {lab_pin.sym} 2900 830 0 0 {name=l294 lab=line_held}
C {lab_pin.sym} 2900 770 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 2900 800 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MN38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 800 0 0 {name=l297 lab=line_reset_b}
C {lab_pin.sym} 3220 770 0 0 {name=l298 lab=line_held_b_stack}
C {lab_pin.sym} 3220 830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 3220 800 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 800 0 0 {name=MN39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 800 0 0 {name=l301 lab=line_held}
C {lab_pin.sym} 3540 770 0 0 {name=l302 lab=line_held_b}
C {lab_pin.sym} 3540 830 0 0 {name=l303 lab=line_held_b_stack}
C {lab_pin.sym} 3540 800 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 800 0 0 {name=MP38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 800 0 0 {name=l305 lab=line_reset_b}
C {lab_pin.sym} 3860 830 0 0 {name=l306 lab=line_held_b}
C {lab_pin.sym} 3860 770 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 3860 800 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 800 0 0 {name=MP39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 800 0 0 {name=l309 lab=line_held}
C {lab_pin.sym} 4180 830 0 0 {name=l310 lab=line_held_b}
C {lab_pin.sym} 4180 770 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 4180 800 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 800 0 0 {name=MP40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 800 0 0 {name=l313 lab=line_held_b}
C {lab_pin.sym} 4500 830 0 0 {name=l314 lab=d_line}
C {lab_pin.sym} 4500 770 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 4500 800 0 0 {name=l316 lab=vdd}
T {output inverter to the synchroniser, the same on both latch nodes} 4520 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 800 0 0 {name=MN40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 800 0 0 {name=l317 lab=line_held_b}
C {lab_pin.sym} 4820 770 0 0 {name=l318 lab=d_line}
C {lab_pin.sym} 4820 830 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 4820 800 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l321 lab=line_held}
C {lab_pin.sym} 20 1030 0 0 {name=l322 lab=line_spare}
C {lab_pin.sym} 20 970 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l324 lab=vdd}
T {dummy output inverter balances the latch} 40 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1000 0 0 {name=l325 lab=line_held}
C {lab_pin.sym} 340 970 0 0 {name=l326 lab=line_spare}
C {lab_pin.sym} 340 1030 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l329 lab=d_front}
C {lab_pin.sym} 0 1230 0 0 {name=l330 lab=vss}
T {estimated wire to the logic} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l331 lab=d_line}
C {lab_pin.sym} 320 1230 0 0 {name=l332 lab=vss}
T {estimated wire to the logic} 260 1245 0 0 0.2 0.2 {}
