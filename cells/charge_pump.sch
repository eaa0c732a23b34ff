v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=hold}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=hold_b}
T {static hold inverse} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 420 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=up}
C {lab_pin.sym} 460 0 0 0 {name=l4 lab=up_output_gate}
T {output gate, same delay as dump gate} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 0 0 0 {name=l5 lab=dnb}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=dn_output_gate}
T {output gate, same delay as dump gate} 880 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 0 0 0 {name=l7 lab=upb}
C {lab_pin.sym} 1300 0 0 0 {name=l8 lab=up_dump_gate}
T {dump gate from the complement, so both switches cross together} 1300 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 0 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 1720 0 0 0 {name=l10 lab=dn_dump_gate}
T {dump gate from the complement, so both switches cross together} 1720 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2060 0 0 0 {name=l11 lab=trim0}
C {lab_pin.sym} 2140 0 0 0 {name=l12 lab=trim_b0}
T {static trim inverse} 2140 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l13 lab=trim1}
C {lab_pin.sym} 40 300 0 0 {name=l14 lab=trim_b1}
T {static trim inverse} 40 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 300 0 0 {name=l15 lab=trim2}
C {lab_pin.sym} 460 300 0 0 {name=l16 lab=trim_b2}
T {static trim inverse} 460 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 300 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 300 0 0 {name=l17 lab=trim3}
C {lab_pin.sym} 880 300 0 0 {name=l18 lab=trim_b3}
T {static trim inverse} 880 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=M3 w=4u l=2u m=40 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 300 0 0 {name=l19 lab=ipump}
C {lab_pin.sym} 1280 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1280 330 0 0 {name=l21 lab=ipump}
C {lab_pin.sym} 1280 300 0 0 {name=l22 lab=vdd}
T {forty units, each carries 1/40 of the line current} 1300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 300 0 0 {name=M4 w=4u l=2u m=10 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 300 0 0 {name=l23 lab=ipump}
C {lab_pin.sym} 1700 270 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1700 330 0 0 {name=l25 lab=copy_base}
C {lab_pin.sym} 1700 300 0 0 {name=l26 lab=vdd}
T {ten base units, always on} 1720 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M5 l=0.13u w=1u m=10 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2120 270 0 0 {name=l28 lab=copy_base}
C {lab_pin.sym} 2120 330 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 2120 300 0 0 {name=l30 lab=vdd}
T {always on, same drop as the bit switches} 2140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 w=4u l=2u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=ipump}
C {lab_pin.sym} 20 570 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=copy0}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=vdd}
T {trim bit 0, 1 unit} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M7 l=0.13u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l35 lab=trim_b0}
C {lab_pin.sym} 440 570 0 0 {name=l36 lab=copy0}
C {lab_pin.sym} 440 630 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 440 600 0 0 {name=l38 lab=vdd}
T {bit 0 switch, one per unit} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M8 w=4u l=2u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l39 lab=ipump}
C {lab_pin.sym} 860 570 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 860 630 0 0 {name=l41 lab=copy1}
C {lab_pin.sym} 860 600 0 0 {name=l42 lab=vdd}
T {trim bit 1, 2 units} 880 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=M9 l=0.13u w=1u m=2 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l43 lab=trim_b1}
C {lab_pin.sym} 1280 570 0 0 {name=l44 lab=copy1}
C {lab_pin.sym} 1280 630 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 1280 600 0 0 {name=l46 lab=vdd}
T {bit 1 switch, one per unit} 1300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=M10 w=4u l=2u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 600 0 0 {name=l47 lab=ipump}
C {lab_pin.sym} 1700 570 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1700 630 0 0 {name=l49 lab=copy2}
C {lab_pin.sym} 1700 600 0 0 {name=l50 lab=vdd}
T {trim bit 2, 4 units} 1720 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M11 l=0.13u w=1u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l51 lab=trim_b2}
C {lab_pin.sym} 2120 570 0 0 {name=l52 lab=copy2}
C {lab_pin.sym} 2120 630 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 2120 600 0 0 {name=l54 lab=vdd}
T {bit 2 switch, one per unit} 2140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M12 w=4u l=2u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=ipump}
C {lab_pin.sym} 20 870 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l57 lab=copy3}
C {lab_pin.sym} 20 900 0 0 {name=l58 lab=vdd}
T {trim bit 3, 8 units} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 900 0 0 {name=M13 l=0.13u w=1u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l59 lab=trim_b3}
C {lab_pin.sym} 440 870 0 0 {name=l60 lab=copy3}
C {lab_pin.sym} 440 930 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} 440 900 0 0 {name=l62 lab=vdd}
T {bit 3 switch, one per unit} 460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=M14 l=6u w=8u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 900 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 860 870 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 860 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 860 900 0 0 {name=l66 lab=vss}
T {sink diode, carries the pump current} 880 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=M15 w=4u l=2u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 900 0 0 {name=l67 lab=ipump}
C {lab_pin.sym} 1280 870 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1280 930 0 0 {name=l69 lab=amplifier_bias}
C {lab_pin.sym} 1280 900 0 0 {name=l70 lab=vdd}
T {four units, a tenth of the line current} 1300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M16 l=2u w=4u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 900 0 0 {name=l71 lab=amplifier_bias}
C {lab_pin.sym} 1700 870 0 0 {name=l72 lab=amplifier_bias}
C {lab_pin.sym} 1700 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1700 900 0 0 {name=l74 lab=vss}
T {amplifier tail diode} 1720 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M17 l=6u w=8u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 900 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 2120 870 0 0 {name=l76 lab=dn_source}
C {lab_pin.sym} 2120 930 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l78 lab=vss}
T {dn source, equal to the sink diode, long for matching} 2140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M18 l=1u w=32u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 20 1170 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l81 lab=up_source}
C {lab_pin.sym} 20 1200 0 0 {name=l82 lab=vdd}
T {up source, wide for 0.2 v headroom at the top} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=M40 l=0.26u w=8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l83 lab=up_output_gate}
C {lab_pin.sym} 440 1170 0 0 {name=l84 lab=up_source}
C {lab_pin.sym} 440 1230 0 0 {name=l85 lab=vctrl}
C {lab_pin.sym} 440 1200 0 0 {name=l86 lab=vdd}
T {steering switch, 0.26 um for matching} 460 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=M41 l=0.26u w=8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l87 lab=up_dump_gate}
C {lab_pin.sym} 860 1170 0 0 {name=l88 lab=up_source}
C {lab_pin.sym} 860 1230 0 0 {name=l89 lab=dump}
C {lab_pin.sym} 860 1200 0 0 {name=l90 lab=vdd}
T {as output switch} 880 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=M42 l=0.26u w=8u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 0 {name=l91 lab=dn_output_gate}
C {lab_pin.sym} 1280 1170 0 0 {name=l92 lab=dn_output}
C {lab_pin.sym} 1280 1230 0 0 {name=l93 lab=dn_source}
C {lab_pin.sym} 1280 1200 0 0 {name=l94 lab=vss}
T {steering switch, 0.26 um for matching} 1300 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=M43 l=0.26u w=8u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1200 0 0 {name=l95 lab=dn_dump_gate}
C {lab_pin.sym} 1700 1170 0 0 {name=l96 lab=dump_down}
C {lab_pin.sym} 1700 1230 0 0 {name=l97 lab=dn_source}
C {lab_pin.sym} 1700 1200 0 0 {name=l98 lab=vss}
T {as output switch} 1720 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M82 l=0.26u w=8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l99 lab=dn_dump_gate}
C {lab_pin.sym} 2120 1170 0 0 {name=l100 lab=dn_source}
C {lab_pin.sym} 2120 1230 0 0 {name=l101 lab=dn_output}
C {lab_pin.sym} 2120 1200 0 0 {name=l102 lab=vdd}
T {p half of the dn output switch, for high vctrl} 2140 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M83 l=0.26u w=8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=dn_output_gate}
C {lab_pin.sym} 20 1470 0 0 {name=l104 lab=dn_source}
C {lab_pin.sym} 20 1530 0 0 {name=l105 lab=dump_down}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=vdd}
T {as p half} 40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1500 0 0 {name=M90 l=0.26u w=4u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1500 0 0 {name=l107 lab=up_dump_gate}
C {lab_pin.sym} 440 1470 0 0 {name=l108 lab=vctrl}
C {lab_pin.sym} 440 1530 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 440 1500 0 0 {name=l110 lab=vdd}
T {half size, cancels the up switch charge on vctrl} 460 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=M91 l=0.26u w=4u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1500 0 0 {name=l111 lab=dn_dump_gate}
C {lab_pin.sym} 860 1470 0 0 {name=l112 lab=dn_output}
C {lab_pin.sym} 860 1530 0 0 {name=l113 lab=dn_output}
C {lab_pin.sym} 860 1500 0 0 {name=l114 lab=vss}
T {half size, cancels the dn switch charge} 880 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1500 0 0 {name=M44 l=0.13u w=6u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1500 0 0 {name=l115 lab=hold_b}
C {lab_pin.sym} 1280 1470 0 0 {name=l116 lab=vctrl}
C {lab_pin.sym} 1280 1530 0 0 {name=l117 lab=dn_output}
C {lab_pin.sym} 1280 1500 0 0 {name=l118 lab=vss}
T {static, wide for low drop at low vctrl} 1300 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1500 0 0 {name=M19 l=0.13u w=6u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1500 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1700 1470 0 0 {name=l120 lab=dump}
C {lab_pin.sym} 1700 1530 0 0 {name=l121 lab=dump_down}
C {lab_pin.sym} 1700 1500 0 0 {name=l122 lab=vss}
T {dummy of the hold device, equal drop} 1720 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=M84 l=0.13u w=6u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1500 0 0 {name=l123 lab=hold}
C {lab_pin.sym} 2120 1470 0 0 {name=l124 lab=dn_output}
C {lab_pin.sym} 2120 1530 0 0 {name=l125 lab=vctrl}
C {lab_pin.sym} 2120 1500 0 0 {name=l126 lab=vdd}
T {p half of the hold device} 2140 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M85 l=0.13u w=6u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1770 0 0 {name=l128 lab=dump_down}
C {lab_pin.sym} 20 1830 0 0 {name=l129 lab=dump}
C {lab_pin.sym} 20 1800 0 0 {name=l130 lab=vdd}
T {dummy of the p half} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=M45 l=0.13u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1800 0 0 {name=l131 lab=hold}
C {lab_pin.sym} 440 1770 0 0 {name=l132 lab=dump_down}
C {lab_pin.sym} 440 1830 0 0 {name=l133 lab=dn_source}
C {lab_pin.sym} 440 1800 0 0 {name=l134 lab=vss}
T {static, dn path to dump in hold} 460 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=M46 l=0.5u w=2u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1800 0 0 {name=l135 lab=hold_b}
C {lab_pin.sym} 860 1770 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 860 1830 0 0 {name=l137 lab=vctrl}
C {lab_pin.sym} 860 1800 0 0 {name=l138 lab=vdd}
T {long for low leakage at 125 c} 880 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=M47 l=1u w=32u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1800 0 0 {name=l139 lab=vbp}
C {lab_pin.sym} 1280 1770 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1280 1830 0 0 {name=l141 lab=replica_up}
C {lab_pin.sym} 1280 1800 0 0 {name=l142 lab=vdd}
T {as up source} 1300 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1800 0 0 {name=M48 l=0.26u w=8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1800 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1700 1770 0 0 {name=l144 lab=replica_up}
C {lab_pin.sym} 1700 1830 0 0 {name=l145 lab=replica}
C {lab_pin.sym} 1700 1800 0 0 {name=l146 lab=vdd}
T {as up switch, on} 1720 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=M49 l=0.13u w=6u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2120 1770 0 0 {name=l148 lab=replica}
C {lab_pin.sym} 2120 1830 0 0 {name=l149 lab=replica_hold}
C {lab_pin.sym} 2120 1800 0 0 {name=l150 lab=vss}
T {as hold device, on} 2140 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M50 l=0.26u w=8u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 2070 0 0 {name=l152 lab=replica_hold}
C {lab_pin.sym} 20 2130 0 0 {name=l153 lab=replica_down}
C {lab_pin.sym} 20 2100 0 0 {name=l154 lab=vss}
T {as dn switch, on} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=M87 l=0.13u w=6u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2100 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 440 2070 0 0 {name=l156 lab=replica_hold}
C {lab_pin.sym} 440 2130 0 0 {name=l157 lab=replica}
C {lab_pin.sym} 440 2100 0 0 {name=l158 lab=vdd}
T {as p half of the hold device, on} 460 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2100 0 0 {name=M88 l=0.26u w=8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2100 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 860 2070 0 0 {name=l160 lab=replica_down}
C {lab_pin.sym} 860 2130 0 0 {name=l161 lab=replica_hold}
C {lab_pin.sym} 860 2100 0 0 {name=l162 lab=vdd}
T {as p half of the dn switch, on} 880 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2100 0 0 {name=M51 l=6u w=8u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2100 0 0 {name=l163 lab=nbias}
C {lab_pin.sym} 1280 2070 0 0 {name=l164 lab=replica_down}
C {lab_pin.sym} 1280 2130 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1280 2100 0 0 {name=l166 lab=vss}
T {as dn source} 1300 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2100 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 0 {name=l167 lab=vbp}
C {lab_pin.sym} 1680 2130 0 0 {name=l168 lab=compensation}
T {0.75 pf miller, splits vbp and replica poles} 1720 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=R1 w=0.5u l=11.5u m=1 model=rppd body=vss spiceprefix=X b=0}
C {lab_pin.sym} 2100 2070 0 0 {name=l169 lab=compensation}
C {lab_pin.sym} 2100 2130 0 0 {name=l170 lab=replica}
T {6 kohm, zero of miller loop in left half over the whole line current range} 2140 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M52 l=1u w=16u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l171 lab=replica}
C {lab_pin.sym} 20 2370 0 0 {name=l172 lab=match_source}
C {lab_pin.sym} 20 2430 0 0 {name=l173 lab=match_ntail}
C {lab_pin.sym} 20 2400 0 0 {name=l174 lab=vss}
T {matching n pair, long against dibl} 40 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=M53 l=1u w=16u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2400 0 0 {name=l175 lab=vctrl}
C {lab_pin.sym} 440 2370 0 0 {name=l176 lab=match_mirror}
C {lab_pin.sym} 440 2430 0 0 {name=l177 lab=match_ntail}
C {lab_pin.sym} 440 2400 0 0 {name=l178 lab=vss}
T {matching n pair, long against dibl} 460 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=M54 l=2u w=4u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2400 0 0 {name=l179 lab=amplifier_bias}
C {lab_pin.sym} 860 2370 0 0 {name=l180 lab=match_ntail}
C {lab_pin.sym} 860 2430 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 860 2400 0 0 {name=l182 lab=vss}
T {matching n tail, one unit} 880 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2400 0 0 {name=M55 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 2400 0 0 {name=l183 lab=match_source}
C {lab_pin.sym} 1280 2370 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 1280 2430 0 0 {name=l185 lab=match_source}
C {lab_pin.sym} 1280 2400 0 0 {name=l186 lab=vdd}
T {matching summing diode, wide for low vsg} 1300 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2400 0 0 {name=M56 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2400 0 0 {name=l187 lab=match_source}
C {lab_pin.sym} 1700 2370 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 1700 2430 0 0 {name=l189 lab=vbp}
C {lab_pin.sym} 1700 2400 0 0 {name=l190 lab=vdd}
T {matching output source, as diode} 1720 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=M57 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2400 0 0 {name=l191 lab=replica}
C {lab_pin.sym} 2120 2370 0 0 {name=l192 lab=match_ptail}
C {lab_pin.sym} 2120 2430 0 0 {name=l193 lab=match_sink}
C {lab_pin.sym} 2120 2400 0 0 {name=l194 lab=vdd}
T {matching p pair, covers low vctrl} 2140 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M58 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l195 lab=vctrl}
C {lab_pin.sym} 20 2670 0 0 {name=l196 lab=match_ptail}
C {lab_pin.sym} 20 2730 0 0 {name=l197 lab=match_fold}
C {lab_pin.sym} 20 2700 0 0 {name=l198 lab=vdd}
T {matching p pair, covers low vctrl} 40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2700 0 0 {name=M59 w=4u l=2u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2700 0 0 {name=l199 lab=ipump}
C {lab_pin.sym} 440 2670 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 440 2730 0 0 {name=l201 lab=match_ptail}
C {lab_pin.sym} 440 2700 0 0 {name=l202 lab=vdd}
T {matching p tail, four units} 460 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2700 0 0 {name=M60 l=1u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2700 0 0 {name=l203 lab=match_sink}
C {lab_pin.sym} 860 2670 0 0 {name=l204 lab=match_sink}
C {lab_pin.sym} 860 2730 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 860 2700 0 0 {name=l206 lab=vss}
T {matching diode, long} 880 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2700 0 0 {name=M61 l=1u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2700 0 0 {name=l207 lab=match_sink}
C {lab_pin.sym} 1280 2670 0 0 {name=l208 lab=vbp}
C {lab_pin.sym} 1280 2730 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1280 2700 0 0 {name=l210 lab=vss}
T {matching output sink, as diode} 1300 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2700 0 0 {name=M62 l=1u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2700 0 0 {name=l211 lab=match_fold}
C {lab_pin.sym} 1700 2670 0 0 {name=l212 lab=match_fold}
C {lab_pin.sym} 1700 2730 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1700 2700 0 0 {name=l214 lab=vss}
T {matching diode, long} 1720 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=M63 l=1u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2700 0 0 {name=l215 lab=match_fold}
C {lab_pin.sym} 2120 2670 0 0 {name=l216 lab=match_source}
C {lab_pin.sym} 2120 2730 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l218 lab=vss}
T {matching folds p pair into summing diode} 2140 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M76 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l219 lab=match_mirror}
C {lab_pin.sym} 20 2970 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 20 3030 0 0 {name=l221 lab=match_mirror}
C {lab_pin.sym} 20 3000 0 0 {name=l222 lab=vdd}
T {as summing diode} 40 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3000 0 0 {name=M77 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3000 0 0 {name=l223 lab=match_mirror}
C {lab_pin.sym} 440 2970 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 440 3030 0 0 {name=l225 lab=match_turn}
C {lab_pin.sym} 440 3000 0 0 {name=l226 lab=vdd}
T {turns n pair current down} 460 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=M78 l=1u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3000 0 0 {name=l227 lab=match_turn}
C {lab_pin.sym} 860 2970 0 0 {name=l228 lab=match_turn}
C {lab_pin.sym} 860 3030 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 860 3000 0 0 {name=l230 lab=vss}
T {matching diode, long} 880 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3000 0 0 {name=M79 l=1u w=1u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 3000 0 0 {name=l231 lab=match_turn}
C {lab_pin.sym} 1280 2970 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 1280 3030 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1280 3000 0 0 {name=l234 lab=vss}
T {output sink, vbp swings low at the top of the range} 1300 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=M64 l=1u w=16u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3000 0 0 {name=l235 lab=vctrl}
C {lab_pin.sym} 1700 2970 0 0 {name=l236 lab=buffer_source}
C {lab_pin.sym} 1700 3030 0 0 {name=l237 lab=buffer_ntail}
C {lab_pin.sym} 1700 3000 0 0 {name=l238 lab=vss}
T {buffer n pair, long against dibl} 1720 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=M65 l=1u w=16u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3000 0 0 {name=l239 lab=dump}
C {lab_pin.sym} 2120 2970 0 0 {name=l240 lab=dump}
C {lab_pin.sym} 2120 3030 0 0 {name=l241 lab=buffer_ntail}
C {lab_pin.sym} 2120 3000 0 0 {name=l242 lab=vss}
T {buffer n pair, long against dibl} 2140 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M66 l=2u w=4u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l243 lab=amplifier_bias}
C {lab_pin.sym} 20 3270 0 0 {name=l244 lab=buffer_ntail}
C {lab_pin.sym} 20 3330 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l246 lab=vss}
T {buffer n tail, two units} 40 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3300 0 0 {name=M67 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3300 0 0 {name=l247 lab=buffer_source}
C {lab_pin.sym} 440 3270 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 440 3330 0 0 {name=l249 lab=buffer_source}
C {lab_pin.sym} 440 3300 0 0 {name=l250 lab=vdd}
T {buffer summing diode, wide for low vsg} 460 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3300 0 0 {name=M68 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3300 0 0 {name=l251 lab=buffer_source}
C {lab_pin.sym} 860 3270 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 860 3330 0 0 {name=l253 lab=dump}
C {lab_pin.sym} 860 3300 0 0 {name=l254 lab=vdd}
T {buffer output source, as diode} 880 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3300 0 0 {name=M69 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3300 0 0 {name=l255 lab=vctrl}
C {lab_pin.sym} 1280 3270 0 0 {name=l256 lab=buffer_ptail}
C {lab_pin.sym} 1280 3330 0 0 {name=l257 lab=buffer_sink}
C {lab_pin.sym} 1280 3300 0 0 {name=l258 lab=vdd}
T {buffer p pair, covers low vctrl} 1300 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3300 0 0 {name=M70 l=1u w=16u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3300 0 0 {name=l259 lab=dump}
C {lab_pin.sym} 1700 3270 0 0 {name=l260 lab=buffer_ptail}
C {lab_pin.sym} 1700 3330 0 0 {name=l261 lab=buffer_fold}
C {lab_pin.sym} 1700 3300 0 0 {name=l262 lab=vdd}
T {buffer p pair, covers low vctrl} 1720 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3300 0 0 {name=M71 w=4u l=2u m=8 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3300 0 0 {name=l263 lab=ipump}
C {lab_pin.sym} 2120 3270 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 2120 3330 0 0 {name=l265 lab=buffer_ptail}
C {lab_pin.sym} 2120 3300 0 0 {name=l266 lab=vdd}
T {buffer p tail, eight units} 2140 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M72 l=2u w=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l267 lab=buffer_sink}
C {lab_pin.sym} 20 3570 0 0 {name=l268 lab=buffer_sink}
C {lab_pin.sym} 20 3630 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l270 lab=vss}
T {buffer diode, long} 40 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3600 0 0 {name=M73 l=2u w=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3600 0 0 {name=l271 lab=buffer_sink}
C {lab_pin.sym} 440 3570 0 0 {name=l272 lab=dump}
C {lab_pin.sym} 440 3630 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 440 3600 0 0 {name=l274 lab=vss}
T {buffer output sink, as diode} 460 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=M74 l=2u w=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3600 0 0 {name=l275 lab=buffer_fold}
C {lab_pin.sym} 860 3570 0 0 {name=l276 lab=buffer_fold}
C {lab_pin.sym} 860 3630 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 860 3600 0 0 {name=l278 lab=vss}
T {buffer diode, long} 880 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3600 0 0 {name=M75 l=2u w=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 3600 0 0 {name=l279 lab=buffer_fold}
C {lab_pin.sym} 1280 3570 0 0 {name=l280 lab=buffer_source}
C {lab_pin.sym} 1280 3630 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 1280 3600 0 0 {name=l282 lab=vss}
T {buffer folds p pair into summing diode} 1300 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3600 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3570 0 0 {name=l283 lab=dump}
C {lab_pin.sym} 1680 3630 0 0 {name=l284 lab=vss}
T {0.5 pf holds dump through a pulse} 1720 3520 0 0 0.2 0.2 {}
C {ipin.sym} -300 -690 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -660 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 -630 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -600 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 -570 0 0 {name=p5 lab=trim3}
C {ipin.sym} -300 -540 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -510 0 0 {name=p7 lab=trim1}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=trim0}
C {ipin.sym} -300 -450 0 0 {name=p9 lab=hold}
C {iopin.sym} -300 -420 0 0 {name=p10 lab=ipump}
C {iopin.sym} -300 -390 0 0 {name=p11 lab=vctrl}
C {iopin.sym} -300 -360 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p13 lab=vss}
