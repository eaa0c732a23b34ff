v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {opin.sym} 0 -370 0 0 {name=p2 lab=vcn}
C {opin.sym} 0 -340 0 0 {name=p3 lab=vcp}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=ipump}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=en}
C {iopin.sym} 0 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNI l=0.26u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=degenerate}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=vss}
T {wide, so its gate drive stays small against the degeneration} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 520 0 0 {name=RDEG w=2e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 490 0 0 {name=l5 lab=degenerate}
C {lab_pin.sym} 20 550 0 0 {name=l6 lab=enable_control}
T {sets gm near 1/R} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNE1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l7 lab=enable_control}
C {lab_pin.sym} -20 780 0 0 {name=l8 lab=en}
C {lab_pin.sym} 20 810 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l10 lab=vss}
T {enable, small drop against RDEG} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=RFIX w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l11 lab=vcp}
C {lab_pin.sym} 320 550 0 0 {name=l12 lab=enable_fixed}
T {floor current keeps the starvers conducting at low vctrl} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l13 lab=enable_fixed}
C {lab_pin.sym} 280 780 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 810 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l16 lab=vss}
T {enable} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.26u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=vcp}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vdd}
T {same as the p starver of a cell} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPR l=0.26u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vdd}
T {replica of the p starver} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MND l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 620 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l28 lab=vss}
T {same as the n starver, so both starvers carry the replica current} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNO l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l29 lab=ipump}
C {lab_pin.sym} 880 260 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 920 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l32 lab=vss}
T {one to one with a cell starver, pump current} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=en}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
T {stops the p starvers when disabled} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {stops the n starvers when disabled} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 520 0 0 {name=XEN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 520 0 0 {name=l41 lab=en}
C {lab_pin.sym} 940 520 0 0 {name=l42 lab=en_b}
T {enable complement} 860 550 0 0 0.2 0.2 {}
