v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=vctrl}
C {opin.sym} 0 -370 0 0 {name=p2 lab=vcn}
C {opin.sym} 0 -340 0 0 {name=p3 lab=vcp}
C {ipin.sym} -200 -200 0 0 {name=p8 lab=balance5}
C {ipin.sym} -200 -170 0 0 {name=p9 lab=balance4}
C {ipin.sym} -200 -140 0 0 {name=p10 lab=balance3}
C {ipin.sym} -200 -110 0 0 {name=p11 lab=balance2}
C {ipin.sym} -200 -80 0 0 {name=p12 lab=balance1}
C {ipin.sym} -200 -50 0 0 {name=p13 lab=balance0}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=ipump}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=en}
C {iopin.sym} 0 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=follower_drain}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=degenerate}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower at the constant current of MPIB, degenerate is vctrl less its threshold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=follower_gate}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=follower_drain}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {enable, in the drain so that RDEG sees no switch} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RDEG w=1e-6 l=8.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=degenerate}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
T {8.75 squares, about 1.6 kohm, sets g_m} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPC l=0.26u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=follower_gate}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=degenerate}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {feeds RDEG under the follower loop, short for a fast loop and wide for headroom at the top of vctrl} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNK l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=degenerate}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=stack_middle}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {twice MNA, eight references of standing current in MPC, so the follower loop stays fast at the bottom of the window} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPQ l=0.26u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=follower_gate}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=ncopy}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {copy of MPC into the output diode} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPB l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=reference}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=reference}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
T {reference diode, about 7 uA} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 0 0 0 {name=RREF w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=reference}
C {lab_pin.sym} 2120 30 0 0 {name=l28 lab=reference_enable}
T {sets the reference current} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l29 lab=reference_enable}
C {lab_pin.sym} 2380 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l32 lab=vss}
T {enable} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPIB l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l34 lab=reference}
C {lab_pin.sym} 2720 30 0 0 {name=l35 lab=follower_gate}
C {lab_pin.sym} 2720 0 0 0 {name=l36 lab=vdd}
T {follower current, one reference} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPSTACK l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l38 lab=reference}
C {lab_pin.sym} 3020 30 0 0 {name=l39 lab=stack_top}
C {lab_pin.sym} 3020 0 0 0 {name=l40 lab=vdd}
T {four references into the threshold stack} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MNB l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l41 lab=stack_top}
C {lab_pin.sym} 3280 0 0 0 {name=l42 lab=stack_top}
C {lab_pin.sym} 3320 30 0 0 {name=l43 lab=stack_middle}
C {lab_pin.sym} 3320 0 0 0 {name=l44 lab=vss}
T {upper stack diode, at MNT's current and source level, so the two thresholds cancel} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=stack_middle}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=stack_middle}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=vss}
T {lower stack diode, the threshold that the replica puts back, four devices at four references so that its mismatch moves MNK and the replica less, at MNI's current density} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNT l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=replica_drain}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=stack_top}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=replica_source}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=vss}
T {replica follower, four times MNI at four times its current, so replica_source sits at MNA's threshold} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNE3 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=replica_gate}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=en}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=replica_drain}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=vss}
T {enable} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPIR l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=reference}
C {lab_pin.sym} 920 430 0 0 {name=l59 lab=replica_gate}
C {lab_pin.sym} 920 400 0 0 {name=l60 lab=vdd}
T {replica follower current, four references} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 400 0 0 {name=RREP w=1e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=replica_source}
C {lab_pin.sym} 1220 430 0 0 {name=l62 lab=vss}
T {four strips of four times RDEG, one RDEG in all} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MPT l=0.26u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=replica_gate}
C {lab_pin.sym} 1520 430 0 0 {name=l65 lab=replica_source}
C {lab_pin.sym} 1520 400 0 0 {name=l66 lab=vdd}
T {feeds RREP under the replica loop, four devices so that MPTQ copies it at only two to one} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPTQ l=0.26u w=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=replica_gate}
C {lab_pin.sym} 1820 430 0 0 {name=l69 lab=ncopy}
C {lab_pin.sym} 1820 400 0 0 {name=l70 lab=vdd}
T {twice MPT, which adds back twice the threshold that MNI loses, so the line gets more current where the devices are slow} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 400 0 0 {name=ROFF w=1e-6 l=58.5e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2120 370 0 0 {name=l71 lab=offset_enable}
C {lab_pin.sym} 2120 430 0 0 {name=l72 lab=offset}
T {four strips, each taking vdd less a threshold, so the current taken out rises with supply and falls with threshold} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPE2 l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 2420 430 0 0 {name=l75 lab=offset_enable}
C {lab_pin.sym} 2420 400 0 0 {name=l76 lab=vdd}
T {enable} 2440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MNF l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l77 lab=offset}
C {lab_pin.sym} 2680 400 0 0 {name=l78 lab=offset}
C {lab_pin.sym} 2720 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2720 400 0 0 {name=l80 lab=vss}
T {offset diode, four devices at the current of the four ROFF strips, so that MNG copies it with less mismatch} 2740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNG l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l81 lab=ncopy}
C {lab_pin.sym} 2980 400 0 0 {name=l82 lab=offset}
C {lab_pin.sym} 3020 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l84 lab=vss}
T {one and a half times MNF, six strips' current out of the output diode} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MNQ l=0.5u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=l85 lab=ncopy}
C {lab_pin.sym} 3280 400 0 0 {name=l86 lab=ncopy}
C {lab_pin.sym} 3320 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3320 400 0 0 {name=l88 lab=vss}
T {output diode, wide and long, so MNR and MNO copy it closely} 3340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNR l=0.5u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=ncopy}
C {lab_pin.sym} 20 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l92 lab=vss}
T {three times MNQ, sinks three times the line current from the vcp diode} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNFLOOR l=0.5u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l93 lab=vcp}
C {lab_pin.sym} 280 800 0 0 {name=l94 lab=stack_middle}
C {lab_pin.sym} 320 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l96 lab=vss}
T {five quarters of MNA, five references beside MNR, a floor of five thirds of a reference a cell that keeps the line running where the subtraction empties ncopy} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPD l=0.26u w=24u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l98 lab=vcp}
C {lab_pin.sym} 620 830 0 0 {name=l99 lab=vcp}
C {lab_pin.sym} 620 800 0 0 {name=l100 lab=vdd}
T {two of the three p starvers in the cell's 3 um fingers, three times the current for a fast vcp pole} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPR l=0.26u w=24u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 920 830 0 0 {name=l103 lab=vcn}
C {lab_pin.sym} 920 800 0 0 {name=l104 lab=vdd}
T {two of the three replica p starvers into the n diode, so both starvers carry the same current at code 32} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MND l=0.26u w=8u ng=4 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l105 lab=vcn}
C {lab_pin.sym} 1180 800 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 1220 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l108 lab=vss}
T {three n starvers in the cell's 2 um fingers, three times the current for a fast vcn pole} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MNO l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l109 lab=ipump}
C {lab_pin.sym} 1480 800 0 0 {name=l110 lab=ncopy}
C {lab_pin.sym} 1520 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l112 lab=vss}
T {three fifths of ncopy without the floor, which keeps the loop gain inside the trim range and takes a larger share off at fast, where the reference current is larger} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1820 830 0 0 {name=l115 lab=vcp}
C {lab_pin.sym} 1820 800 0 0 {name=l116 lab=vdd}
T {stops the p starvers when disabled} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPCOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2120 830 0 0 {name=l119 lab=follower_gate}
C {lab_pin.sym} 2120 800 0 0 {name=l120 lab=vdd}
T {holds MPC and MPQ off when disabled} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPTOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l122 lab=en}
C {lab_pin.sym} 2420 830 0 0 {name=l123 lab=replica_gate}
C {lab_pin.sym} 2420 800 0 0 {name=l124 lab=vdd}
T {holds MPT and MPTQ off when disabled} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=MNOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 0 {name=l125 lab=vcn}
C {lab_pin.sym} 2680 800 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 2720 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l128 lab=vss}
T {stops the n starvers when disabled} 2740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNQOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l129 lab=ncopy}
C {lab_pin.sym} 2980 800 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 3020 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 3020 800 0 0 {name=l132 lab=vss}
T {stops the vcp branch and the pump current when disabled} 3040 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 1400 0 0 {name=XEN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1400 0 0 {name=l133 lab=en}
C {lab_pin.sym} 940 1400 0 0 {name=l134 lab=en_b}
T {enable complement} 860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPD2 l=0.26u w=17.18u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l201 lab=vcp}
C {lab_pin.sym} 1220 1430 0 0 {name=l202 lab=vcp}
C {lab_pin.sym} 1220 1400 0 0 {name=l203 lab=vdd}
T {third p starver, short by the 6.82 um of P segments that code 32 switches on} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MPR2 l=0.26u w=9.79u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l205 lab=vcp}
C {lab_pin.sym} 1520 1430 0 0 {name=l206 lab=vcn}
C {lab_pin.sym} 1520 1400 0 0 {name=l207 lab=vdd}
T {third replica p starver, short by the 13.64 um of N segments that code 32 switches on and 0.57 um more, since the narrow segments carry more current a micrometre than the 3 um fingers} 1540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MPBALP0 l=0.26u w=0.22u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l209 lab=segment_gate0}
C {lab_pin.sym} 20 3830 0 0 {name=l210 lab=vcp}
C {lab_pin.sym} 20 3800 0 0 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3800 0 0 {name=MPBALN0 l=0.26u w=0.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3770 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 280 3800 0 0 {name=l213 lab=segment_gate0}
C {lab_pin.sym} 320 3830 0 0 {name=l214 lab=vcn}
C {lab_pin.sym} 320 3800 0 0 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3800 0 0 {name=MPPASS0 l=0.13u w=1u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3770 0 0 {name=l216 lab=vcp}
C {lab_pin.sym} 580 3800 0 0 {name=l217 lab=balance0}
C {lab_pin.sym} 620 3830 0 0 {name=l218 lab=segment_gate0}
C {lab_pin.sym} 620 3800 0 0 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3800 0 0 {name=MNPASS0 l=0.13u w=1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3770 0 0 {name=l220 lab=segment_gate0}
C {lab_pin.sym} 880 3800 0 0 {name=l221 lab=balance_complement0}
C {lab_pin.sym} 920 3830 0 0 {name=l222 lab=vcp}
C {lab_pin.sym} 920 3800 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3800 0 0 {name=MPLIFT0 l=0.13u w=0.5u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3770 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1180 3800 0 0 {name=l225 lab=balance_complement0}
C {lab_pin.sym} 1220 3830 0 0 {name=l226 lab=segment_gate0}
C {lab_pin.sym} 1220 3800 0 0 {name=l227 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3800 0 0 {name=XBAL0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 3800 0 0 {name=l228 lab=balance0}
C {lab_pin.sym} 1640 3800 0 0 {name=l229 lab=balance_complement0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPBALP1 l=0.26u w=0.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} -20 3400 0 0 {name=l231 lab=segment_gate1}
C {lab_pin.sym} 20 3430 0 0 {name=l232 lab=vcp}
C {lab_pin.sym} 20 3400 0 0 {name=l233 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3400 0 0 {name=MPBALN1 l=0.26u w=0.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 280 3400 0 0 {name=l235 lab=segment_gate1}
C {lab_pin.sym} 320 3430 0 0 {name=l236 lab=vcn}
C {lab_pin.sym} 320 3400 0 0 {name=l237 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3400 0 0 {name=MPPASS1 l=0.13u w=1u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=l238 lab=vcp}
C {lab_pin.sym} 580 3400 0 0 {name=l239 lab=balance1}
C {lab_pin.sym} 620 3430 0 0 {name=l240 lab=segment_gate1}
C {lab_pin.sym} 620 3400 0 0 {name=l241 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=MNPASS1 l=0.13u w=1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 0 {name=l242 lab=segment_gate1}
C {lab_pin.sym} 880 3400 0 0 {name=l243 lab=balance_complement1}
C {lab_pin.sym} 920 3430 0 0 {name=l244 lab=vcp}
C {lab_pin.sym} 920 3400 0 0 {name=l245 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MPLIFT1 l=0.13u w=0.5u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1180 3400 0 0 {name=l247 lab=balance_complement1}
C {lab_pin.sym} 1220 3430 0 0 {name=l248 lab=segment_gate1}
C {lab_pin.sym} 1220 3400 0 0 {name=l249 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3400 0 0 {name=XBAL1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 3400 0 0 {name=l250 lab=balance1}
C {lab_pin.sym} 1640 3400 0 0 {name=l251 lab=balance_complement1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPBALP2 l=0.26u w=0.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l253 lab=segment_gate2}
C {lab_pin.sym} 20 3030 0 0 {name=l254 lab=vcp}
C {lab_pin.sym} 20 3000 0 0 {name=l255 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MPBALN2 l=0.26u w=1.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 280 3000 0 0 {name=l257 lab=segment_gate2}
C {lab_pin.sym} 320 3030 0 0 {name=l258 lab=vcn}
C {lab_pin.sym} 320 3000 0 0 {name=l259 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MPPASS2 l=0.13u w=1u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l260 lab=vcp}
C {lab_pin.sym} 580 3000 0 0 {name=l261 lab=balance2}
C {lab_pin.sym} 620 3030 0 0 {name=l262 lab=segment_gate2}
C {lab_pin.sym} 620 3000 0 0 {name=l263 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MNPASS2 l=0.13u w=1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l264 lab=segment_gate2}
C {lab_pin.sym} 880 3000 0 0 {name=l265 lab=balance_complement2}
C {lab_pin.sym} 920 3030 0 0 {name=l266 lab=vcp}
C {lab_pin.sym} 920 3000 0 0 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPLIFT2 l=0.13u w=0.5u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l269 lab=balance_complement2}
C {lab_pin.sym} 1220 3030 0 0 {name=l270 lab=segment_gate2}
C {lab_pin.sym} 1220 3000 0 0 {name=l271 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 3000 0 0 {name=XBAL2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 3000 0 0 {name=l272 lab=balance2}
C {lab_pin.sym} 1640 3000 0 0 {name=l273 lab=balance_complement2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPBALP3 l=0.26u w=1.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l275 lab=segment_gate3}
C {lab_pin.sym} 20 2630 0 0 {name=l276 lab=vcp}
C {lab_pin.sym} 20 2600 0 0 {name=l277 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MPBALN3 l=0.26u w=3.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 280 2600 0 0 {name=l279 lab=segment_gate3}
C {lab_pin.sym} 320 2630 0 0 {name=l280 lab=vcn}
C {lab_pin.sym} 320 2600 0 0 {name=l281 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MPPASS3 l=0.13u w=1u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l282 lab=vcp}
C {lab_pin.sym} 580 2600 0 0 {name=l283 lab=balance3}
C {lab_pin.sym} 620 2630 0 0 {name=l284 lab=segment_gate3}
C {lab_pin.sym} 620 2600 0 0 {name=l285 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MNPASS3 l=0.13u w=1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l286 lab=segment_gate3}
C {lab_pin.sym} 880 2600 0 0 {name=l287 lab=balance_complement3}
C {lab_pin.sym} 920 2630 0 0 {name=l288 lab=vcp}
C {lab_pin.sym} 920 2600 0 0 {name=l289 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MPLIFT3 l=0.13u w=0.5u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 1180 2600 0 0 {name=l291 lab=balance_complement3}
C {lab_pin.sym} 1220 2630 0 0 {name=l292 lab=segment_gate3}
C {lab_pin.sym} 1220 2600 0 0 {name=l293 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2600 0 0 {name=XBAL3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2600 0 0 {name=l294 lab=balance3}
C {lab_pin.sym} 1640 2600 0 0 {name=l295 lab=balance_complement3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPBALP4 l=0.26u w=3.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l297 lab=segment_gate4}
C {lab_pin.sym} 20 2230 0 0 {name=l298 lab=vcp}
C {lab_pin.sym} 20 2200 0 0 {name=l299 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MPBALN4 l=0.26u w=7.04u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l301 lab=segment_gate4}
C {lab_pin.sym} 320 2230 0 0 {name=l302 lab=vcn}
C {lab_pin.sym} 320 2200 0 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MPPASS4 l=0.13u w=1u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l304 lab=vcp}
C {lab_pin.sym} 580 2200 0 0 {name=l305 lab=balance4}
C {lab_pin.sym} 620 2230 0 0 {name=l306 lab=segment_gate4}
C {lab_pin.sym} 620 2200 0 0 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MNPASS4 l=0.13u w=1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l308 lab=segment_gate4}
C {lab_pin.sym} 880 2200 0 0 {name=l309 lab=balance_complement4}
C {lab_pin.sym} 920 2230 0 0 {name=l310 lab=vcp}
C {lab_pin.sym} 920 2200 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MPLIFT4 l=0.13u w=0.5u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 1180 2200 0 0 {name=l313 lab=balance_complement4}
C {lab_pin.sym} 1220 2230 0 0 {name=l314 lab=segment_gate4}
C {lab_pin.sym} 1220 2200 0 0 {name=l315 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2200 0 0 {name=XBAL4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2200 0 0 {name=l316 lab=balance4}
C {lab_pin.sym} 1640 2200 0 0 {name=l317 lab=balance_complement4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPBALP5 l=0.26u w=7.04u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l319 lab=segment_gate5}
C {lab_pin.sym} 20 1830 0 0 {name=l320 lab=vcp}
C {lab_pin.sym} 20 1800 0 0 {name=l321 lab=vdd}
T {P segments, 0.22 um a code in binary steps, join the vcp diode while their bit is low, so a higher code raises the P current} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPBALN5 l=0.26u w=14.08u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l323 lab=segment_gate5}
C {lab_pin.sym} 320 1830 0 0 {name=l324 lab=vcn}
C {lab_pin.sym} 320 1800 0 0 {name=l325 lab=vdd}
T {N segments, twice the P segments, join the replica while their bit is low, so the N current falls by the share that the P current rises} 340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPPASS5 l=0.13u w=1u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l326 lab=vcp}
C {lab_pin.sym} 580 1800 0 0 {name=l327 lab=balance5}
C {lab_pin.sym} 620 1830 0 0 {name=l328 lab=segment_gate5}
C {lab_pin.sym} 620 1800 0 0 {name=l329 lab=vdd}
T {passes vcp to the segment gates, which carry no current, so the segments copy vcp exactly} 640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MNPASS5 l=0.13u w=1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l330 lab=segment_gate5}
C {lab_pin.sym} 880 1800 0 0 {name=l331 lab=balance_complement5}
C {lab_pin.sym} 920 1830 0 0 {name=l332 lab=vcp}
C {lab_pin.sym} 920 1800 0 0 {name=l333 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPLIFT5 l=0.13u w=0.5u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l335 lab=balance_complement5}
C {lab_pin.sym} 1220 1830 0 0 {name=l336 lab=segment_gate5}
C {lab_pin.sym} 1220 1800 0 0 {name=l337 lab=vdd}
T {holds the segments off when the bit is high} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1800 0 0 {name=XBAL5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1800 0 0 {name=l338 lab=balance5}
C {lab_pin.sym} 1640 1800 0 0 {name=l339 lab=balance_complement5}
