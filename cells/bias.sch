v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=en_b}
T {static enable inverse} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l3 lab=vng}
C {lab_pin.sym} 440 -30 0 0 {name=l4 lab=vng}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=vss}
T {strong inversion, current as 1/(mu r2)} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l7 lab=vng}
C {lab_pin.sym} 860 -30 0 0 {name=l8 lab=vpg}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=source}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=vss}
T {four times, so gm is 1/r} 880 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R1 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l11 lab=source}
C {lab_pin.sym} 1260 30 0 0 {name=l12 lab=vss}
T {12.5 kohm sets 9.5 ua at typical} 1300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l13 lab=vpg}
C {lab_pin.sym} 1700 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l15 lab=vng}
C {lab_pin.sym} 1700 0 0 0 {name=l16 lab=vdd}
T {long for mirror accuracy} 1720 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l17 lab=vpg}
C {lab_pin.sym} 2120 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l19 lab=vpg}
C {lab_pin.sym} 2120 0 0 0 {name=l20 lab=vdd}
T {long for mirror accuracy} 2140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=vpg}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=ibias_cp}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
T {one to one, pump current} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l25 lab=vpg}
C {lab_pin.sym} 440 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=ibias_cmp}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=vdd}
T {one to one, comparator current} 460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 300 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 860 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 860 330 0 0 {name=l31 lab=start}
C {lab_pin.sym} 860 300 0 0 {name=l32 lab=vdd}
T {weak pull-up, well under 1 ua} 880 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 300 0 0 {name=l33 lab=vng}
C {lab_pin.sym} 1280 270 0 0 {name=l34 lab=start}
C {lab_pin.sym} 1280 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l36 lab=vss}
T {overpowers pull-up once running} 1300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 300 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} 1700 270 0 0 {name=l38 lab=start}
C {lab_pin.sym} 1700 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l40 lab=vss}
T {holds start low when off} 1720 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l41 lab=start}
C {lab_pin.sym} 2120 270 0 0 {name=l42 lab=vpg}
C {lab_pin.sym} 2120 330 0 0 {name=l43 lab=vng}
C {lab_pin.sym} 2120 300 0 0 {name=l44 lab=vss}
T {kick out of the zero state} 2140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=en}
C {lab_pin.sym} 20 570 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vpg}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
T {shutdown, small} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 440 570 0 0 {name=l50 lab=vng}
C {lab_pin.sym} 440 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l52 lab=vss}
T {shutdown, small} 460 520 0 0 0.2 0.2 {}
C {ipin.sym} -300 -450 0 0 {name=p1 lab=en}
C {opin.sym} -300 -420 0 0 {name=p2 lab=ibias_cp}
C {opin.sym} -300 -390 0 0 {name=p3 lab=ibias_cmp}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p5 lab=vss}
