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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNI l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=follower_drain}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=degenerate}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=vss}
T {follower at the constant current of MPIB, so degenerate follows vctrl one to one} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNE1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=follower_gate}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=follower_drain}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {enable, in the drain so that RDEG sees no switch} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 520 0 0 {name=RDEG w=1e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 490 0 0 {name=l9 lab=degenerate}
C {lab_pin.sym} 20 550 0 0 {name=l10 lab=vss}
T {4.2 kohm sets g_m of 1/R} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPC l=0.26u w=8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=degenerate}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=follower_gate}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vdd}
T {feeds RDEG under the follower loop, short for a fast loop and wide to keep its headroom at the top of vctrl} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPQ l=0.26u w=8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=ncopy}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=follower_gate}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=vdd}
T {copy of MPC into the output diode} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=reference}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=reference}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=vdd}
T {reference diode, about 11 uA} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 260 0 0 {name=RREF w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=reference}
C {lab_pin.sym} 920 290 0 0 {name=l24 lab=reference_enable}
T {sets the reference current} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MNE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l25 lab=reference_enable}
C {lab_pin.sym} 880 520 0 0 {name=l26 lab=en}
C {lab_pin.sym} 920 550 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 520 0 0 {name=l28 lab=vss}
T {enable} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPIB l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l29 lab=follower_gate}
C {lab_pin.sym} 1180 0 0 0 {name=l30 lab=reference}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=vdd}
T {follower current, one reference} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPO l=1u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l33 lab=ncopy}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=reference}
C {lab_pin.sym} 1520 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l36 lab=vdd}
T {offset, five references, narrows the current span of a band and speeds band 0 at slow} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 260 0 0 {name=RFIX w=0.5e-6 l=450e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 230 0 0 {name=l37 lab=floor_enable}
C {lab_pin.sym} 1820 290 0 0 {name=l38 lab=ncopy}
T {floor of about 3 uA, independent of the reference} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=floor_enable}
C {lab_pin.sym} 1780 0 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 1820 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l42 lab=vdd}
T {enable} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNQ l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l43 lab=ncopy}
C {lab_pin.sym} 2080 260 0 0 {name=l44 lab=ncopy}
C {lab_pin.sym} 2120 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l46 lab=vss}
T {wide and long, so MNR and MNO copy it closely} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MNR l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l47 lab=vcp}
C {lab_pin.sym} 2380 260 0 0 {name=l48 lab=ncopy}
C {lab_pin.sym} 2420 290 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2420 260 0 0 {name=l50 lab=vss}
T {sinks three times the line current from the vcp diode} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPD l=0.26u w=24u ng=8 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l51 lab=vcp}
C {lab_pin.sym} 2080 0 0 0 {name=l52 lab=vcp}
C {lab_pin.sym} 2120 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l54 lab=vdd}
T {three p starvers in the cell's 3 um fingers, three times the current for a fast vcp pole} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPR l=0.26u w=24u ng=8 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l55 lab=vcn}
C {lab_pin.sym} 2380 0 0 0 {name=l56 lab=vcp}
C {lab_pin.sym} 2420 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l58 lab=vdd}
T {replica of three p starvers into the n diode, so both starvers carry the same current} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 260 0 0 {name=MND l=0.26u w=8u ng=4 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 0 {name=l59 lab=vcn}
C {lab_pin.sym} 2680 260 0 0 {name=l60 lab=vcn}
C {lab_pin.sym} 2720 290 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2720 260 0 0 {name=l62 lab=vss}
T {three n starvers in the cell's 2 um fingers, three times the current for a fast vcn pole} 2740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 260 0 0 {name=MNO l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l63 lab=ipump}
C {lab_pin.sym} 2980 260 0 0 {name=l64 lab=ncopy}
C {lab_pin.sym} 3020 290 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 3020 260 0 0 {name=l66 lab=vss}
T {same as MNQ, so ipump is one cell starving current, saturated from 0.2 V up} 3040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=l67 lab=vcp}
C {lab_pin.sym} 2680 0 0 0 {name=l68 lab=en}
C {lab_pin.sym} 2720 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l70 lab=vdd}
T {stops the p starvers when disabled} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPCOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l71 lab=follower_gate}
C {lab_pin.sym} 2980 0 0 0 {name=l72 lab=en}
C {lab_pin.sym} 3020 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l74 lab=vdd}
T {holds MPC and MPQ off when disabled} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 260 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 230 0 0 {name=l75 lab=vcn}
C {lab_pin.sym} 3280 260 0 0 {name=l76 lab=en_b}
C {lab_pin.sym} 3320 290 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 3320 260 0 0 {name=l78 lab=vss}
T {stops the n starvers when disabled} 3340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=MNQOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 230 0 0 {name=l79 lab=ncopy}
C {lab_pin.sym} 3580 260 0 0 {name=l80 lab=en_b}
C {lab_pin.sym} 3620 290 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 3620 260 0 0 {name=l82 lab=vss}
T {stops the vcp branch and the pump current when disabled} 3640 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 780 0 0 {name=XEN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 780 0 0 {name=l83 lab=en}
C {lab_pin.sym} 940 780 0 0 {name=l84 lab=en_b}
T {enable complement} 860 810 0 0 0.2 0.2 {}
