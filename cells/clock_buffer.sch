v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -370 0 0 {name=p1 lab=a}
C {opin.sym} -400 -340 0 0 {name=p2 lab=y}
C {opin.sym} -400 -310 0 0 {name=p3 lab=yb}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=inverted}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {light load on the combiner} 60 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=inverted}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {light load on the combiner} 60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l9 lab=inverted}
C {lab_pin.sym} 270 30 0 0 {name=l10 lab=buffered}
C {lab_pin.sym} 270 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 270 0 0 0 {name=l12 lab=vdd}
T {fanout of about three} 310 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 200 0 0 {name=l13 lab=inverted}
C {lab_pin.sym} 270 170 0 0 {name=l14 lab=buffered}
C {lab_pin.sym} 270 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 270 200 0 0 {name=l16 lab=vss}
T {fanout of about three} 310 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -300 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -300 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 570 -270 0 0 {name=l18 lab=drive_yb}
C {lab_pin.sym} 570 -330 0 0 {name=l19 lab=buffered}
C {lab_pin.sym} 570 -300 0 0 {name=l20 lab=vdd}
T {always on, passes the rising edge} 610 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -100 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -100 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 570 -130 0 0 {name=l22 lab=drive_yb}
C {lab_pin.sym} 570 -70 0 0 {name=l23 lab=buffered}
C {lab_pin.sym} 570 -100 0 0 {name=l24 lab=vss}
T {always on, matches the inverter delay} 610 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 300 0 0 {name=MP4 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 300 0 0 {name=l25 lab=buffered}
C {lab_pin.sym} 570 330 0 0 {name=l26 lab=drive_y}
C {lab_pin.sym} 570 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 570 300 0 0 {name=l28 lab=vdd}
T {trimmed for equal y and yb delay} 610 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 500 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 500 0 0 {name=l29 lab=buffered}
C {lab_pin.sym} 570 470 0 0 {name=l30 lab=drive_y}
C {lab_pin.sym} 570 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 570 500 0 0 {name=l32 lab=vss}
T {same delay as the pass gate} 610 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l33 lab=drive_y}
C {lab_pin.sym} 870 30 0 0 {name=l34 lab=drive_yb}
C {lab_pin.sym} 870 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 870 0 0 0 {name=l36 lab=vdd}
T {cross coupled, aligns y and yb} 910 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 200 0 0 {name=l37 lab=drive_y}
C {lab_pin.sym} 870 170 0 0 {name=l38 lab=drive_yb}
C {lab_pin.sym} 870 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 870 200 0 0 {name=l40 lab=vss}
T {cross coupled, aligns y and yb} 910 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 0 0 0 {name=l41 lab=drive_yb}
C {lab_pin.sym} 1070 30 0 0 {name=l42 lab=drive_y}
C {lab_pin.sym} 1070 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1070 0 0 0 {name=l44 lab=vdd}
T {cross coupled, aligns y and yb} 1110 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 200 0 0 {name=l45 lab=drive_yb}
C {lab_pin.sym} 1070 170 0 0 {name=l46 lab=drive_y}
C {lab_pin.sym} 1070 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1070 200 0 0 {name=l48 lab=vss}
T {cross coupled, aligns y and yb} 1110 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 300 0 0 {name=MP7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 300 0 0 {name=l49 lab=drive_y}
C {lab_pin.sym} 1370 330 0 0 {name=l50 lab=y}
C {lab_pin.sym} 1370 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1370 300 0 0 {name=l52 lab=vdd}
T {twice the nmos} 1410 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 500 0 0 {name=MN7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 500 0 0 {name=l53 lab=drive_y}
C {lab_pin.sym} 1370 470 0 0 {name=l54 lab=y}
C {lab_pin.sym} 1370 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1370 500 0 0 {name=l56 lab=vss}
T {sharp edges into the clock pin} 1410 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -300 0 0 {name=MP8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -300 0 0 {name=l57 lab=drive_yb}
C {lab_pin.sym} 1370 -270 0 0 {name=l58 lab=yb}
C {lab_pin.sym} 1370 -330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1370 -300 0 0 {name=l60 lab=vdd}
T {twice the nmos} 1410 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -100 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -100 0 0 {name=l61 lab=drive_yb}
C {lab_pin.sym} 1370 -130 0 0 {name=l62 lab=yb}
C {lab_pin.sym} 1370 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1370 -100 0 0 {name=l64 lab=vss}
T {sharp edges into the clock pin} 1410 -125 0 0 0.2 0.2 {}
