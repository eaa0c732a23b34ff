v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=a0}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=a1}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=a2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=a3}
C {opin.sym} -400 -250 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=inverted0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {unit tap inverter, same as the dummies} 60 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=a0}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=inverted0}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {unit tap inverter, same as the dummies} 60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP2 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=inverted0}
C {lab_pin.sym} 340 30 0 0 {name=l10 lab=buffered0}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vdd}
T {large gate slows the tap inverter, centres the skew over corners} 380 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MN2 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l13 lab=inverted0}
C {lab_pin.sym} 340 170 0 0 {name=l14 lab=buffered0}
C {lab_pin.sym} 340 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l16 lab=vss}
T {pmos 2.4 times the nmos sets the mean skew} 380 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP3 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 660 30 0 0 {name=l18 lab=true0}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=buffered0}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=vdd}
T {always on, passes the rising edge} 700 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 660 170 0 0 {name=l22 lab=true0}
C {lab_pin.sym} 660 230 0 0 {name=l23 lab=buffered0}
C {lab_pin.sym} 660 200 0 0 {name=l24 lab=vss}
T {always on, matches the inverter delay} 700 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l25 lab=buffered0}
C {lab_pin.sym} 980 30 0 0 {name=l26 lab=complement0}
C {lab_pin.sym} 980 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
T {drives eight gate legs} 1020 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MN4 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l29 lab=buffered0}
C {lab_pin.sym} 980 170 0 0 {name=l30 lab=complement0}
C {lab_pin.sym} 980 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l32 lab=vss}
T {drives eight gate legs} 1020 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l33 lab=true0}
C {lab_pin.sym} 1300 30 0 0 {name=l34 lab=complement0}
C {lab_pin.sym} 1300 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=vdd}
T {weak, pulls true and complement together} 1340 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l37 lab=true0}
C {lab_pin.sym} 1300 170 0 0 {name=l38 lab=complement0}
C {lab_pin.sym} 1300 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l40 lab=vss}
T {weak, pulls true and complement together} 1340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l41 lab=complement0}
C {lab_pin.sym} 1620 30 0 0 {name=l42 lab=true0}
C {lab_pin.sym} 1620 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=vdd}
T {weak, pulls true and complement together} 1660 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l45 lab=complement0}
C {lab_pin.sym} 1620 170 0 0 {name=l46 lab=true0}
C {lab_pin.sym} 1620 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l48 lab=vss}
T {weak, pulls true and complement together} 1660 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 2020 30 0 0 {name=l50 lab=inverted1}
C {lab_pin.sym} 2020 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l52 lab=vdd}
T {unit tap inverter, same as the dummies} 2060 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l53 lab=a1}
C {lab_pin.sym} 2020 170 0 0 {name=l54 lab=inverted1}
C {lab_pin.sym} 2020 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l56 lab=vss}
T {unit tap inverter, same as the dummies} 2060 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=MP8 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 0 0 0 {name=l57 lab=inverted1}
C {lab_pin.sym} 2340 30 0 0 {name=l58 lab=buffered1}
C {lab_pin.sym} 2340 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2340 0 0 0 {name=l60 lab=vdd}
T {large gate slows the tap inverter, centres the skew over corners} 2380 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 200 0 0 {name=MN8 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 200 0 0 {name=l61 lab=inverted1}
C {lab_pin.sym} 2340 170 0 0 {name=l62 lab=buffered1}
C {lab_pin.sym} 2340 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2340 200 0 0 {name=l64 lab=vss}
T {pmos 2.4 times the nmos sets the mean skew} 2380 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MP9 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 0 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2660 30 0 0 {name=l66 lab=true1}
C {lab_pin.sym} 2660 -30 0 0 {name=l67 lab=buffered1}
C {lab_pin.sym} 2660 0 0 0 {name=l68 lab=vdd}
T {always on, passes the rising edge} 2700 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 200 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 200 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2660 170 0 0 {name=l70 lab=true1}
C {lab_pin.sym} 2660 230 0 0 {name=l71 lab=buffered1}
C {lab_pin.sym} 2660 200 0 0 {name=l72 lab=vss}
T {always on, matches the inverter delay} 2700 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 0 0 0 {name=MP10 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 0 0 0 {name=l73 lab=buffered1}
C {lab_pin.sym} 2980 30 0 0 {name=l74 lab=complement1}
C {lab_pin.sym} 2980 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l76 lab=vdd}
T {drives eight gate legs} 3020 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 200 0 0 {name=MN10 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 200 0 0 {name=l77 lab=buffered1}
C {lab_pin.sym} 2980 170 0 0 {name=l78 lab=complement1}
C {lab_pin.sym} 2980 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l80 lab=vss}
T {drives eight gate legs} 3020 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 0 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 0 0 0 {name=l81 lab=true1}
C {lab_pin.sym} 3300 30 0 0 {name=l82 lab=complement1}
C {lab_pin.sym} 3300 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 3300 0 0 0 {name=l84 lab=vdd}
T {weak, pulls true and complement together} 3340 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 200 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 200 0 0 {name=l85 lab=true1}
C {lab_pin.sym} 3300 170 0 0 {name=l86 lab=complement1}
C {lab_pin.sym} 3300 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3300 200 0 0 {name=l88 lab=vss}
T {weak, pulls true and complement together} 3340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l89 lab=complement1}
C {lab_pin.sym} 3620 30 0 0 {name=l90 lab=true1}
C {lab_pin.sym} 3620 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l92 lab=vdd}
T {weak, pulls true and complement together} 3660 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 200 0 0 {name=l93 lab=complement1}
C {lab_pin.sym} 3620 170 0 0 {name=l94 lab=true1}
C {lab_pin.sym} 3620 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3620 200 0 0 {name=l96 lab=vss}
T {weak, pulls true and complement together} 3660 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l97 lab=a2}
C {lab_pin.sym} 4020 30 0 0 {name=l98 lab=inverted2}
C {lab_pin.sym} 4020 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=l100 lab=vdd}
T {unit tap inverter, same as the dummies} 4060 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l101 lab=a2}
C {lab_pin.sym} 4020 170 0 0 {name=l102 lab=inverted2}
C {lab_pin.sym} 4020 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 4020 200 0 0 {name=l104 lab=vss}
T {unit tap inverter, same as the dummies} 4060 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 0 0 0 {name=MP14 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 0 0 0 {name=l105 lab=inverted2}
C {lab_pin.sym} 4340 30 0 0 {name=l106 lab=buffered2}
C {lab_pin.sym} 4340 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 4340 0 0 0 {name=l108 lab=vdd}
T {large gate slows the tap inverter, centres the skew over corners} 4380 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 0 {name=MN14 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 200 0 0 {name=l109 lab=inverted2}
C {lab_pin.sym} 4340 170 0 0 {name=l110 lab=buffered2}
C {lab_pin.sym} 4340 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 4340 200 0 0 {name=l112 lab=vss}
T {pmos 2.4 times the nmos sets the mean skew} 4380 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 0 0 0 {name=MP15 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 0 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 4660 30 0 0 {name=l114 lab=true2}
C {lab_pin.sym} 4660 -30 0 0 {name=l115 lab=buffered2}
C {lab_pin.sym} 4660 0 0 0 {name=l116 lab=vdd}
T {always on, passes the rising edge} 4700 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 200 0 0 {name=MN15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 200 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 4660 170 0 0 {name=l118 lab=true2}
C {lab_pin.sym} 4660 230 0 0 {name=l119 lab=buffered2}
C {lab_pin.sym} 4660 200 0 0 {name=l120 lab=vss}
T {always on, matches the inverter delay} 4700 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 0 0 0 {name=MP16 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 0 0 0 {name=l121 lab=buffered2}
C {lab_pin.sym} 4980 30 0 0 {name=l122 lab=complement2}
C {lab_pin.sym} 4980 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 4980 0 0 0 {name=l124 lab=vdd}
T {drives eight gate legs} 5020 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 200 0 0 {name=MN16 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 200 0 0 {name=l125 lab=buffered2}
C {lab_pin.sym} 4980 170 0 0 {name=l126 lab=complement2}
C {lab_pin.sym} 4980 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4980 200 0 0 {name=l128 lab=vss}
T {drives eight gate legs} 5020 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 0 0 0 {name=MP17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 0 0 0 {name=l129 lab=true2}
C {lab_pin.sym} 5300 30 0 0 {name=l130 lab=complement2}
C {lab_pin.sym} 5300 -30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 5300 0 0 0 {name=l132 lab=vdd}
T {weak, pulls true and complement together} 5340 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5280 200 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 200 0 0 {name=l133 lab=true2}
C {lab_pin.sym} 5300 170 0 0 {name=l134 lab=complement2}
C {lab_pin.sym} 5300 230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 5300 200 0 0 {name=l136 lab=vss}
T {weak, pulls true and complement together} 5340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 0 0 0 {name=l137 lab=complement2}
C {lab_pin.sym} 5620 30 0 0 {name=l138 lab=true2}
C {lab_pin.sym} 5620 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 5620 0 0 0 {name=l140 lab=vdd}
T {weak, pulls true and complement together} 5660 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 200 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 200 0 0 {name=l141 lab=complement2}
C {lab_pin.sym} 5620 170 0 0 {name=l142 lab=true2}
C {lab_pin.sym} 5620 230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 5620 200 0 0 {name=l144 lab=vss}
T {weak, pulls true and complement together} 5660 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 0 0 0 {name=l145 lab=a3}
C {lab_pin.sym} 6020 30 0 0 {name=l146 lab=inverted3}
C {lab_pin.sym} 6020 -30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 6020 0 0 0 {name=l148 lab=vdd}
T {unit tap inverter, same as the dummies} 6060 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 200 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 200 0 0 {name=l149 lab=a3}
C {lab_pin.sym} 6020 170 0 0 {name=l150 lab=inverted3}
C {lab_pin.sym} 6020 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 6020 200 0 0 {name=l152 lab=vss}
T {unit tap inverter, same as the dummies} 6060 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6320 0 0 0 {name=MP20 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6300 0 0 0 {name=l153 lab=inverted3}
C {lab_pin.sym} 6340 30 0 0 {name=l154 lab=buffered3}
C {lab_pin.sym} 6340 -30 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 6340 0 0 0 {name=l156 lab=vdd}
T {large gate slows the tap inverter, centres the skew over corners} 6380 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6320 200 0 0 {name=MN20 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 200 0 0 {name=l157 lab=inverted3}
C {lab_pin.sym} 6340 170 0 0 {name=l158 lab=buffered3}
C {lab_pin.sym} 6340 230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 6340 200 0 0 {name=l160 lab=vss}
T {pmos 2.4 times the nmos sets the mean skew} 6380 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6640 0 0 0 {name=MP21 l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 0 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 6660 30 0 0 {name=l162 lab=true3}
C {lab_pin.sym} 6660 -30 0 0 {name=l163 lab=buffered3}
C {lab_pin.sym} 6660 0 0 0 {name=l164 lab=vdd}
T {always on, passes the rising edge} 6700 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 200 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 200 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 6660 170 0 0 {name=l166 lab=true3}
C {lab_pin.sym} 6660 230 0 0 {name=l167 lab=buffered3}
C {lab_pin.sym} 6660 200 0 0 {name=l168 lab=vss}
T {always on, matches the inverter delay} 6700 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6960 0 0 0 {name=MP22 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6940 0 0 0 {name=l169 lab=buffered3}
C {lab_pin.sym} 6980 30 0 0 {name=l170 lab=complement3}
C {lab_pin.sym} 6980 -30 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 6980 0 0 0 {name=l172 lab=vdd}
T {drives eight gate legs} 7020 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6960 200 0 0 {name=MN22 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6940 200 0 0 {name=l173 lab=buffered3}
C {lab_pin.sym} 6980 170 0 0 {name=l174 lab=complement3}
C {lab_pin.sym} 6980 230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 6980 200 0 0 {name=l176 lab=vss}
T {drives eight gate legs} 7020 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 0 0 0 {name=MP23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7260 0 0 0 {name=l177 lab=true3}
C {lab_pin.sym} 7300 30 0 0 {name=l178 lab=complement3}
C {lab_pin.sym} 7300 -30 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 7300 0 0 0 {name=l180 lab=vdd}
T {weak, pulls true and complement together} 7340 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7280 200 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7260 200 0 0 {name=l181 lab=true3}
C {lab_pin.sym} 7300 170 0 0 {name=l182 lab=complement3}
C {lab_pin.sym} 7300 230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 7300 200 0 0 {name=l184 lab=vss}
T {weak, pulls true and complement together} 7340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 0 0 0 {name=MP24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 0 0 0 {name=l185 lab=complement3}
C {lab_pin.sym} 7620 30 0 0 {name=l186 lab=true3}
C {lab_pin.sym} 7620 -30 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 7620 0 0 0 {name=l188 lab=vdd}
T {weak, pulls true and complement together} 7660 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 200 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 200 0 0 {name=l189 lab=complement3}
C {lab_pin.sym} 7620 170 0 0 {name=l190 lab=true3}
C {lab_pin.sym} 7620 230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 7620 200 0 0 {name=l192 lab=vss}
T {weak, pulls true and complement together} 7660 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l193 lab=complement0}
C {lab_pin.sym} 20 830 0 0 {name=l194 lab=xor01_up0}
C {lab_pin.sym} 20 770 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l196 lab=vdd}
T {twice the nmos leg} 60 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l197 lab=true1}
C {lab_pin.sym} 20 1030 0 0 {name=l198 lab=xor01}
C {lab_pin.sym} 20 970 0 0 {name=l199 lab=xor01_up0}
C {lab_pin.sym} 20 1000 0 0 {name=l200 lab=vdd}
T {twice the nmos leg} 60 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MP27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 800 0 0 {name=l201 lab=true0}
C {lab_pin.sym} 340 830 0 0 {name=l202 lab=xor01_up1}
C {lab_pin.sym} 340 770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l204 lab=vdd}
T {twice the nmos leg} 380 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MP28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1000 0 0 {name=l205 lab=complement1}
C {lab_pin.sym} 340 1030 0 0 {name=l206 lab=xor01}
C {lab_pin.sym} 340 970 0 0 {name=l207 lab=xor01_up1}
C {lab_pin.sym} 340 1000 0 0 {name=l208 lab=vdd}
T {twice the nmos leg} 380 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MP29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 800 0 0 {name=l209 lab=true1}
C {lab_pin.sym} 660 830 0 0 {name=l210 lab=xor01_up2}
C {lab_pin.sym} 660 770 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l212 lab=vdd}
T {twice the nmos leg} 700 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MP30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1000 0 0 {name=l213 lab=complement0}
C {lab_pin.sym} 660 1030 0 0 {name=l214 lab=xor01}
C {lab_pin.sym} 660 970 0 0 {name=l215 lab=xor01_up2}
C {lab_pin.sym} 660 1000 0 0 {name=l216 lab=vdd}
T {twice the nmos leg} 700 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MP31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 800 0 0 {name=l217 lab=complement1}
C {lab_pin.sym} 980 830 0 0 {name=l218 lab=xor01_up3}
C {lab_pin.sym} 980 770 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l220 lab=vdd}
T {twice the nmos leg} 1020 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MP32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1000 0 0 {name=l221 lab=true0}
C {lab_pin.sym} 980 1030 0 0 {name=l222 lab=xor01}
C {lab_pin.sym} 980 970 0 0 {name=l223 lab=xor01_up3}
C {lab_pin.sym} 980 1000 0 0 {name=l224 lab=vdd}
T {twice the nmos leg} 1020 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l225 lab=true0}
C {lab_pin.sym} 20 1170 0 0 {name=l226 lab=xor01}
C {lab_pin.sym} 20 1230 0 0 {name=l227 lab=xor01_down0}
C {lab_pin.sym} 20 1200 0 0 {name=l228 lab=vss}
T {small legs, light load on the splitter} 60 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l229 lab=true1}
C {lab_pin.sym} 20 1370 0 0 {name=l230 lab=xor01_down0}
C {lab_pin.sym} 20 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l232 lab=vss}
T {small legs, light load on the splitter} 60 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MN27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1200 0 0 {name=l233 lab=complement0}
C {lab_pin.sym} 340 1170 0 0 {name=l234 lab=xor01}
C {lab_pin.sym} 340 1230 0 0 {name=l235 lab=xor01_down1}
C {lab_pin.sym} 340 1200 0 0 {name=l236 lab=vss}
T {small legs, light load on the splitter} 380 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MN28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1400 0 0 {name=l237 lab=complement1}
C {lab_pin.sym} 340 1370 0 0 {name=l238 lab=xor01_down1}
C {lab_pin.sym} 340 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 340 1400 0 0 {name=l240 lab=vss}
T {small legs, light load on the splitter} 380 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MN29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1200 0 0 {name=l241 lab=true1}
C {lab_pin.sym} 660 1170 0 0 {name=l242 lab=xor01}
C {lab_pin.sym} 660 1230 0 0 {name=l243 lab=xor01_down2}
C {lab_pin.sym} 660 1200 0 0 {name=l244 lab=vss}
T {small legs, light load on the splitter} 700 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MN30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1400 0 0 {name=l245 lab=true0}
C {lab_pin.sym} 660 1370 0 0 {name=l246 lab=xor01_down2}
C {lab_pin.sym} 660 1430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 660 1400 0 0 {name=l248 lab=vss}
T {small legs, light load on the splitter} 700 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MN31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1200 0 0 {name=l249 lab=complement1}
C {lab_pin.sym} 980 1170 0 0 {name=l250 lab=xor01}
C {lab_pin.sym} 980 1230 0 0 {name=l251 lab=xor01_down3}
C {lab_pin.sym} 980 1200 0 0 {name=l252 lab=vss}
T {small legs, light load on the splitter} 1020 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MN32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1400 0 0 {name=l253 lab=complement0}
C {lab_pin.sym} 980 1370 0 0 {name=l254 lab=xor01_down3}
C {lab_pin.sym} 980 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l256 lab=vss}
T {small legs, light load on the splitter} 1020 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MP33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l257 lab=complement0}
C {lab_pin.sym} 2020 830 0 0 {name=l258 lab=xnor01_up0}
C {lab_pin.sym} 2020 770 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l260 lab=vdd}
T {twice the nmos leg} 2060 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MP34 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l261 lab=complement1}
C {lab_pin.sym} 2020 1030 0 0 {name=l262 lab=xnor01}
C {lab_pin.sym} 2020 970 0 0 {name=l263 lab=xnor01_up0}
C {lab_pin.sym} 2020 1000 0 0 {name=l264 lab=vdd}
T {twice the nmos leg} 2060 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 800 0 0 {name=MP35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 800 0 0 {name=l265 lab=true0}
C {lab_pin.sym} 2340 830 0 0 {name=l266 lab=xnor01_up1}
C {lab_pin.sym} 2340 770 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 2340 800 0 0 {name=l268 lab=vdd}
T {twice the nmos leg} 2380 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1000 0 0 {name=MP36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 1000 0 0 {name=l269 lab=true1}
C {lab_pin.sym} 2340 1030 0 0 {name=l270 lab=xnor01}
C {lab_pin.sym} 2340 970 0 0 {name=l271 lab=xnor01_up1}
C {lab_pin.sym} 2340 1000 0 0 {name=l272 lab=vdd}
T {twice the nmos leg} 2380 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 800 0 0 {name=MP37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 800 0 0 {name=l273 lab=complement1}
C {lab_pin.sym} 2660 830 0 0 {name=l274 lab=xnor01_up2}
C {lab_pin.sym} 2660 770 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2660 800 0 0 {name=l276 lab=vdd}
T {twice the nmos leg} 2700 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1000 0 0 {name=MP38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1000 0 0 {name=l277 lab=complement0}
C {lab_pin.sym} 2660 1030 0 0 {name=l278 lab=xnor01}
C {lab_pin.sym} 2660 970 0 0 {name=l279 lab=xnor01_up2}
C {lab_pin.sym} 2660 1000 0 0 {name=l280 lab=vdd}
T {twice the nmos leg} 2700 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 800 0 0 {name=MP39 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 800 0 0 {name=l281 lab=true1}
C {lab_pin.sym} 2980 830 0 0 {name=l282 lab=xnor01_up3}
C {lab_pin.sym} 2980 770 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=l284 lab=vdd}
T {twice the nmos leg} 3020 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1000 0 0 {name=MP40 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1000 0 0 {name=l285 lab=true0}
C {lab_pin.sym} 2980 1030 0 0 {name=l286 lab=xnor01}
C {lab_pin.sym} 2980 970 0 0 {name=l287 lab=xnor01_up3}
C {lab_pin.sym} 2980 1000 0 0 {name=l288 lab=vdd}
T {twice the nmos leg} 3020 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MN33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l289 lab=true0}
C {lab_pin.sym} 2020 1170 0 0 {name=l290 lab=xnor01}
C {lab_pin.sym} 2020 1230 0 0 {name=l291 lab=xnor01_down0}
C {lab_pin.sym} 2020 1200 0 0 {name=l292 lab=vss}
T {small legs, light load on the splitter} 2060 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MN34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l293 lab=complement1}
C {lab_pin.sym} 2020 1370 0 0 {name=l294 lab=xnor01_down0}
C {lab_pin.sym} 2020 1430 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l296 lab=vss}
T {small legs, light load on the splitter} 2060 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1200 0 0 {name=MN35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1200 0 0 {name=l297 lab=complement0}
C {lab_pin.sym} 2340 1170 0 0 {name=l298 lab=xnor01}
C {lab_pin.sym} 2340 1230 0 0 {name=l299 lab=xnor01_down1}
C {lab_pin.sym} 2340 1200 0 0 {name=l300 lab=vss}
T {small legs, light load on the splitter} 2380 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1400 0 0 {name=MN36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 1400 0 0 {name=l301 lab=true1}
C {lab_pin.sym} 2340 1370 0 0 {name=l302 lab=xnor01_down1}
C {lab_pin.sym} 2340 1430 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2340 1400 0 0 {name=l304 lab=vss}
T {small legs, light load on the splitter} 2380 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1200 0 0 {name=MN37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1200 0 0 {name=l305 lab=complement1}
C {lab_pin.sym} 2660 1170 0 0 {name=l306 lab=xnor01}
C {lab_pin.sym} 2660 1230 0 0 {name=l307 lab=xnor01_down2}
C {lab_pin.sym} 2660 1200 0 0 {name=l308 lab=vss}
T {small legs, light load on the splitter} 2700 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1400 0 0 {name=MN38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1400 0 0 {name=l309 lab=true0}
C {lab_pin.sym} 2660 1370 0 0 {name=l310 lab=xnor01_down2}
C {lab_pin.sym} 2660 1430 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2660 1400 0 0 {name=l312 lab=vss}
T {small legs, light load on the splitter} 2700 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1200 0 0 {name=MN39 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1200 0 0 {name=l313 lab=true1}
C {lab_pin.sym} 2980 1170 0 0 {name=l314 lab=xnor01}
C {lab_pin.sym} 2980 1230 0 0 {name=l315 lab=xnor01_down3}
C {lab_pin.sym} 2980 1200 0 0 {name=l316 lab=vss}
T {small legs, light load on the splitter} 3020 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1400 0 0 {name=MN40 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1400 0 0 {name=l317 lab=complement0}
C {lab_pin.sym} 2980 1370 0 0 {name=l318 lab=xnor01_down3}
C {lab_pin.sym} 2980 1430 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2980 1400 0 0 {name=l320 lab=vss}
T {small legs, light load on the splitter} 3020 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=MP41 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 800 0 0 {name=l321 lab=complement2}
C {lab_pin.sym} 4020 830 0 0 {name=l322 lab=xor23_up0}
C {lab_pin.sym} 4020 770 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 4020 800 0 0 {name=l324 lab=vdd}
T {twice the nmos leg} 4060 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1000 0 0 {name=MP42 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 1000 0 0 {name=l325 lab=true3}
C {lab_pin.sym} 4020 1030 0 0 {name=l326 lab=xor23}
C {lab_pin.sym} 4020 970 0 0 {name=l327 lab=xor23_up0}
C {lab_pin.sym} 4020 1000 0 0 {name=l328 lab=vdd}
T {twice the nmos leg} 4060 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 800 0 0 {name=MP43 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 800 0 0 {name=l329 lab=true2}
C {lab_pin.sym} 4340 830 0 0 {name=l330 lab=xor23_up1}
C {lab_pin.sym} 4340 770 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 4340 800 0 0 {name=l332 lab=vdd}
T {twice the nmos leg} 4380 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1000 0 0 {name=MP44 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 1000 0 0 {name=l333 lab=complement3}
C {lab_pin.sym} 4340 1030 0 0 {name=l334 lab=xor23}
C {lab_pin.sym} 4340 970 0 0 {name=l335 lab=xor23_up1}
C {lab_pin.sym} 4340 1000 0 0 {name=l336 lab=vdd}
T {twice the nmos leg} 4380 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 800 0 0 {name=MP45 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 800 0 0 {name=l337 lab=true3}
C {lab_pin.sym} 4660 830 0 0 {name=l338 lab=xor23_up2}
C {lab_pin.sym} 4660 770 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 4660 800 0 0 {name=l340 lab=vdd}
T {twice the nmos leg} 4700 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 1000 0 0 {name=MP46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1000 0 0 {name=l341 lab=complement2}
C {lab_pin.sym} 4660 1030 0 0 {name=l342 lab=xor23}
C {lab_pin.sym} 4660 970 0 0 {name=l343 lab=xor23_up2}
C {lab_pin.sym} 4660 1000 0 0 {name=l344 lab=vdd}
T {twice the nmos leg} 4700 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 800 0 0 {name=MP47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 800 0 0 {name=l345 lab=complement3}
C {lab_pin.sym} 4980 830 0 0 {name=l346 lab=xor23_up3}
C {lab_pin.sym} 4980 770 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 4980 800 0 0 {name=l348 lab=vdd}
T {twice the nmos leg} 5020 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 1000 0 0 {name=MP48 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 1000 0 0 {name=l349 lab=true2}
C {lab_pin.sym} 4980 1030 0 0 {name=l350 lab=xor23}
C {lab_pin.sym} 4980 970 0 0 {name=l351 lab=xor23_up3}
C {lab_pin.sym} 4980 1000 0 0 {name=l352 lab=vdd}
T {twice the nmos leg} 5020 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=MN41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1200 0 0 {name=l353 lab=true2}
C {lab_pin.sym} 4020 1170 0 0 {name=l354 lab=xor23}
C {lab_pin.sym} 4020 1230 0 0 {name=l355 lab=xor23_down0}
C {lab_pin.sym} 4020 1200 0 0 {name=l356 lab=vss}
T {small legs, light load on the splitter} 4060 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1400 0 0 {name=MN42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1400 0 0 {name=l357 lab=true3}
C {lab_pin.sym} 4020 1370 0 0 {name=l358 lab=xor23_down0}
C {lab_pin.sym} 4020 1430 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 4020 1400 0 0 {name=l360 lab=vss}
T {small legs, light load on the splitter} 4060 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1200 0 0 {name=MN43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 1200 0 0 {name=l361 lab=complement2}
C {lab_pin.sym} 4340 1170 0 0 {name=l362 lab=xor23}
C {lab_pin.sym} 4340 1230 0 0 {name=l363 lab=xor23_down1}
C {lab_pin.sym} 4340 1200 0 0 {name=l364 lab=vss}
T {small legs, light load on the splitter} 4380 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 1400 0 0 {name=MN44 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 1400 0 0 {name=l365 lab=complement3}
C {lab_pin.sym} 4340 1370 0 0 {name=l366 lab=xor23_down1}
C {lab_pin.sym} 4340 1430 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 4340 1400 0 0 {name=l368 lab=vss}
T {small legs, light load on the splitter} 4380 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 1200 0 0 {name=MN45 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1200 0 0 {name=l369 lab=true3}
C {lab_pin.sym} 4660 1170 0 0 {name=l370 lab=xor23}
C {lab_pin.sym} 4660 1230 0 0 {name=l371 lab=xor23_down2}
C {lab_pin.sym} 4660 1200 0 0 {name=l372 lab=vss}
T {small legs, light load on the splitter} 4700 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 1400 0 0 {name=MN46 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1400 0 0 {name=l373 lab=true2}
C {lab_pin.sym} 4660 1370 0 0 {name=l374 lab=xor23_down2}
C {lab_pin.sym} 4660 1430 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 4660 1400 0 0 {name=l376 lab=vss}
T {small legs, light load on the splitter} 4700 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1200 0 0 {name=MN47 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 1200 0 0 {name=l377 lab=complement3}
C {lab_pin.sym} 4980 1170 0 0 {name=l378 lab=xor23}
C {lab_pin.sym} 4980 1230 0 0 {name=l379 lab=xor23_down3}
C {lab_pin.sym} 4980 1200 0 0 {name=l380 lab=vss}
T {small legs, light load on the splitter} 5020 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1400 0 0 {name=MN48 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 1400 0 0 {name=l381 lab=complement2}
C {lab_pin.sym} 4980 1370 0 0 {name=l382 lab=xor23_down3}
C {lab_pin.sym} 4980 1430 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 4980 1400 0 0 {name=l384 lab=vss}
T {small legs, light load on the splitter} 5020 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 800 0 0 {name=MP49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 800 0 0 {name=l385 lab=complement2}
C {lab_pin.sym} 6020 830 0 0 {name=l386 lab=xnor23_up0}
C {lab_pin.sym} 6020 770 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 6020 800 0 0 {name=l388 lab=vdd}
T {twice the nmos leg} 6060 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1000 0 0 {name=MP50 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5980 1000 0 0 {name=l389 lab=complement3}
C {lab_pin.sym} 6020 1030 0 0 {name=l390 lab=xnor23}
C {lab_pin.sym} 6020 970 0 0 {name=l391 lab=xnor23_up0}
C {lab_pin.sym} 6020 1000 0 0 {name=l392 lab=vdd}
T {twice the nmos leg} 6060 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6320 800 0 0 {name=MP51 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6300 800 0 0 {name=l393 lab=true2}
C {lab_pin.sym} 6340 830 0 0 {name=l394 lab=xnor23_up1}
C {lab_pin.sym} 6340 770 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 6340 800 0 0 {name=l396 lab=vdd}
T {twice the nmos leg} 6380 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6320 1000 0 0 {name=MP52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6300 1000 0 0 {name=l397 lab=true3}
C {lab_pin.sym} 6340 1030 0 0 {name=l398 lab=xnor23}
C {lab_pin.sym} 6340 970 0 0 {name=l399 lab=xnor23_up1}
C {lab_pin.sym} 6340 1000 0 0 {name=l400 lab=vdd}
T {twice the nmos leg} 6380 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6640 800 0 0 {name=MP53 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 800 0 0 {name=l401 lab=complement3}
C {lab_pin.sym} 6660 830 0 0 {name=l402 lab=xnor23_up2}
C {lab_pin.sym} 6660 770 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 6660 800 0 0 {name=l404 lab=vdd}
T {twice the nmos leg} 6700 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6640 1000 0 0 {name=MP54 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 1000 0 0 {name=l405 lab=complement2}
C {lab_pin.sym} 6660 1030 0 0 {name=l406 lab=xnor23}
C {lab_pin.sym} 6660 970 0 0 {name=l407 lab=xnor23_up2}
C {lab_pin.sym} 6660 1000 0 0 {name=l408 lab=vdd}
T {twice the nmos leg} 6700 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6960 800 0 0 {name=MP55 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6940 800 0 0 {name=l409 lab=true3}
C {lab_pin.sym} 6980 830 0 0 {name=l410 lab=xnor23_up3}
C {lab_pin.sym} 6980 770 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 6980 800 0 0 {name=l412 lab=vdd}
T {twice the nmos leg} 7020 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6960 1000 0 0 {name=MP56 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6940 1000 0 0 {name=l413 lab=true2}
C {lab_pin.sym} 6980 1030 0 0 {name=l414 lab=xnor23}
C {lab_pin.sym} 6980 970 0 0 {name=l415 lab=xnor23_up3}
C {lab_pin.sym} 6980 1000 0 0 {name=l416 lab=vdd}
T {twice the nmos leg} 7020 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1200 0 0 {name=MN49 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 1200 0 0 {name=l417 lab=true2}
C {lab_pin.sym} 6020 1170 0 0 {name=l418 lab=xnor23}
C {lab_pin.sym} 6020 1230 0 0 {name=l419 lab=xnor23_down0}
C {lab_pin.sym} 6020 1200 0 0 {name=l420 lab=vss}
T {small legs, light load on the splitter} 6060 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1400 0 0 {name=MN50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 1400 0 0 {name=l421 lab=complement3}
C {lab_pin.sym} 6020 1370 0 0 {name=l422 lab=xnor23_down0}
C {lab_pin.sym} 6020 1430 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 6020 1400 0 0 {name=l424 lab=vss}
T {small legs, light load on the splitter} 6060 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6320 1200 0 0 {name=MN51 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 1200 0 0 {name=l425 lab=complement2}
C {lab_pin.sym} 6340 1170 0 0 {name=l426 lab=xnor23}
C {lab_pin.sym} 6340 1230 0 0 {name=l427 lab=xnor23_down1}
C {lab_pin.sym} 6340 1200 0 0 {name=l428 lab=vss}
T {small legs, light load on the splitter} 6380 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6320 1400 0 0 {name=MN52 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 1400 0 0 {name=l429 lab=true3}
C {lab_pin.sym} 6340 1370 0 0 {name=l430 lab=xnor23_down1}
C {lab_pin.sym} 6340 1430 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 6340 1400 0 0 {name=l432 lab=vss}
T {small legs, light load on the splitter} 6380 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 1200 0 0 {name=MN53 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 1200 0 0 {name=l433 lab=complement3}
C {lab_pin.sym} 6660 1170 0 0 {name=l434 lab=xnor23}
C {lab_pin.sym} 6660 1230 0 0 {name=l435 lab=xnor23_down2}
C {lab_pin.sym} 6660 1200 0 0 {name=l436 lab=vss}
T {small legs, light load on the splitter} 6700 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 1400 0 0 {name=MN54 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 1400 0 0 {name=l437 lab=true2}
C {lab_pin.sym} 6660 1370 0 0 {name=l438 lab=xnor23_down2}
C {lab_pin.sym} 6660 1430 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 6660 1400 0 0 {name=l440 lab=vss}
T {small legs, light load on the splitter} 6700 1375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6960 1200 0 0 {name=MN55 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6940 1200 0 0 {name=l441 lab=true3}
C {lab_pin.sym} 6980 1170 0 0 {name=l442 lab=xnor23}
C {lab_pin.sym} 6980 1230 0 0 {name=l443 lab=xnor23_down3}
C {lab_pin.sym} 6980 1200 0 0 {name=l444 lab=vss}
T {small legs, light load on the splitter} 7020 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6960 1400 0 0 {name=MN56 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6940 1400 0 0 {name=l445 lab=complement2}
C {lab_pin.sym} 6980 1370 0 0 {name=l446 lab=xnor23_down3}
C {lab_pin.sym} 6980 1430 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 6980 1400 0 0 {name=l448 lab=vss}
T {small legs, light load on the splitter} 7020 1375 0 0 0.2 0.2 {}
T {every series stack is drawn twice in opposite order, so each input meets the same stack position on every edge} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l449 lab=xnor01}
C {lab_pin.sym} 20 1830 0 0 {name=l450 lab=output_up0}
C {lab_pin.sym} 20 1770 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l452 lab=vdd}
T {twice the nmos leg} 60 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l453 lab=xnor23}
C {lab_pin.sym} 20 2030 0 0 {name=l454 lab=inverted_y}
C {lab_pin.sym} 20 1970 0 0 {name=l455 lab=output_up0}
C {lab_pin.sym} 20 2000 0 0 {name=l456 lab=vdd}
T {twice the nmos leg} 60 1975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MP59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1800 0 0 {name=l457 lab=xor01}
C {lab_pin.sym} 340 1830 0 0 {name=l458 lab=output_up1}
C {lab_pin.sym} 340 1770 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 340 1800 0 0 {name=l460 lab=vdd}
T {twice the nmos leg} 380 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2000 0 0 {name=MP60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2000 0 0 {name=l461 lab=xor23}
C {lab_pin.sym} 340 2030 0 0 {name=l462 lab=inverted_y}
C {lab_pin.sym} 340 1970 0 0 {name=l463 lab=output_up1}
C {lab_pin.sym} 340 2000 0 0 {name=l464 lab=vdd}
T {twice the nmos leg} 380 1975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MP61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1800 0 0 {name=l465 lab=xnor23}
C {lab_pin.sym} 660 1830 0 0 {name=l466 lab=output_up2}
C {lab_pin.sym} 660 1770 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 660 1800 0 0 {name=l468 lab=vdd}
T {twice the nmos leg} 700 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2000 0 0 {name=MP62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2000 0 0 {name=l469 lab=xnor01}
C {lab_pin.sym} 660 2030 0 0 {name=l470 lab=inverted_y}
C {lab_pin.sym} 660 1970 0 0 {name=l471 lab=output_up2}
C {lab_pin.sym} 660 2000 0 0 {name=l472 lab=vdd}
T {twice the nmos leg} 700 1975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MP63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1800 0 0 {name=l473 lab=xor23}
C {lab_pin.sym} 980 1830 0 0 {name=l474 lab=output_up3}
C {lab_pin.sym} 980 1770 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=l476 lab=vdd}
T {twice the nmos leg} 1020 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2000 0 0 {name=MP64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2000 0 0 {name=l477 lab=xor01}
C {lab_pin.sym} 980 2030 0 0 {name=l478 lab=inverted_y}
C {lab_pin.sym} 980 1970 0 0 {name=l479 lab=output_up3}
C {lab_pin.sym} 980 2000 0 0 {name=l480 lab=vdd}
T {twice the nmos leg} 1020 1975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l481 lab=xor01}
C {lab_pin.sym} 20 2170 0 0 {name=l482 lab=inverted_y}
C {lab_pin.sym} 20 2230 0 0 {name=l483 lab=output_down0}
C {lab_pin.sym} 20 2200 0 0 {name=l484 lab=vss}
T {drives only the output inverter} 60 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l485 lab=xnor23}
C {lab_pin.sym} 20 2370 0 0 {name=l486 lab=output_down0}
C {lab_pin.sym} 20 2430 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l488 lab=vss}
T {drives only the output inverter} 60 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2200 0 0 {name=MN59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2200 0 0 {name=l489 lab=xnor01}
C {lab_pin.sym} 340 2170 0 0 {name=l490 lab=inverted_y}
C {lab_pin.sym} 340 2230 0 0 {name=l491 lab=output_down1}
C {lab_pin.sym} 340 2200 0 0 {name=l492 lab=vss}
T {drives only the output inverter} 380 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=MN60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2400 0 0 {name=l493 lab=xor23}
C {lab_pin.sym} 340 2370 0 0 {name=l494 lab=output_down1}
C {lab_pin.sym} 340 2430 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 340 2400 0 0 {name=l496 lab=vss}
T {drives only the output inverter} 380 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=MN61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2200 0 0 {name=l497 lab=xnor23}
C {lab_pin.sym} 660 2170 0 0 {name=l498 lab=inverted_y}
C {lab_pin.sym} 660 2230 0 0 {name=l499 lab=output_down2}
C {lab_pin.sym} 660 2200 0 0 {name=l500 lab=vss}
T {drives only the output inverter} 700 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MN62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2400 0 0 {name=l501 lab=xor01}
C {lab_pin.sym} 660 2370 0 0 {name=l502 lab=output_down2}
C {lab_pin.sym} 660 2430 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 660 2400 0 0 {name=l504 lab=vss}
T {drives only the output inverter} 700 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MN63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2200 0 0 {name=l505 lab=xor23}
C {lab_pin.sym} 980 2170 0 0 {name=l506 lab=inverted_y}
C {lab_pin.sym} 980 2230 0 0 {name=l507 lab=output_down3}
C {lab_pin.sym} 980 2200 0 0 {name=l508 lab=vss}
T {drives only the output inverter} 1020 2175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MN64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2400 0 0 {name=l509 lab=xnor01}
C {lab_pin.sym} 980 2370 0 0 {name=l510 lab=output_down3}
C {lab_pin.sym} 980 2430 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 980 2400 0 0 {name=l512 lab=vss}
T {drives only the output inverter} 1020 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MP65 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l513 lab=inverted_y}
C {lab_pin.sym} 2020 1830 0 0 {name=l514 lab=y}
C {lab_pin.sym} 2020 1770 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 2020 1800 0 0 {name=l516 lab=vdd}
T {sets equal rise and fall delay} 2060 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MN65 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2000 0 0 {name=l517 lab=inverted_y}
C {lab_pin.sym} 2020 1970 0 0 {name=l518 lab=y}
C {lab_pin.sym} 2020 2030 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 2020 2000 0 0 {name=l520 lab=vss}
T {drives the clock buffer and wire} 2060 1975 0 0 0.2 0.2 {}
