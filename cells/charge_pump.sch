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
C {lab_pin.sym} 460 0 0 0 {name=l4 lab=up_out_b}
T {inv_2, output gate one delay after dump gate} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 840 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 0 0 0 {name=l5 lab=dnb}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=dn_out}
T {inv_2, output gate one delay after dump gate} 880 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1260 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 0 0 0 {name=l7 lab=upb}
C {lab_pin.sym} 1300 0 0 0 {name=l8 lab=up_spare}
T {dummy, equal load on upb} 1300 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1680 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 0 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 1720 0 0 0 {name=l10 lab=dn_spare}
T {dummy, equal load on dn} 1720 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l11 lab=upb}
C {lab_pin.sym} 2120 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l14 lab=vdd}
T {dummy gate, as dump switch on up} 2140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 20 270 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l18 lab=vss}
T {dummy gate, as dump switch on dnb} 40 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=trim0}
C {lab_pin.sym} 460 300 0 0 {name=l20 lab=trim_b0}
T {static trim inverse} 460 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 300 0 0 {name=l21 lab=trim1}
C {lab_pin.sym} 880 300 0 0 {name=l22 lab=trim_b1}
T {static trim inverse} 880 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 300 0 0 {name=l23 lab=trim2}
C {lab_pin.sym} 1300 300 0 0 {name=l24 lab=trim_b2}
T {static trim inverse} 1300 220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 300 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1640 300 0 0 {name=l25 lab=trim3}
C {lab_pin.sym} 1720 300 0 0 {name=l26 lab=trim_b3}
T {static trim inverse} 1720 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M3 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 2120 270 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 2120 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l30 lab=vss}
T {five units, about 2 ua a unit} 2140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 20 570 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=vss}
T {two units feed the tail diode} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M5 l=0.5u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 440 570 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 440 630 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 440 600 0 0 {name=l38 lab=vdd}
T {two units, tail reference} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M6 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 860 570 0 0 {name=l40 lab=dn_source}
C {lab_pin.sym} 860 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=l42 lab=vss}
T {twelve units, 2 um long for output resistance} 880 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=M7 l=0.5u w=5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1280 570 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 630 0 0 {name=l45 lab=up_source}
C {lab_pin.sym} 1280 600 0 0 {name=l46 lab=vdd}
T {twelve units, wide for 0.2 v headroom} 1300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 600 0 0 {name=l47 lab=ngate0}
C {lab_pin.sym} 1700 570 0 0 {name=l48 lab=dn_source}
C {lab_pin.sym} 1700 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l50 lab=vss}
T {trim bit 0, 1 units} 1720 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l51 lab=pgate0}
C {lab_pin.sym} 2120 570 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 2120 630 0 0 {name=l53 lab=up_source}
C {lab_pin.sym} 2120 600 0 0 {name=l54 lab=vdd}
T {trim bit 0, 1 units} 2140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=trim0}
C {lab_pin.sym} 20 870 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 20 930 0 0 {name=l57 lab=ngate0}
C {lab_pin.sym} 20 900 0 0 {name=l58 lab=vss}
T {static gate pass, small} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 900 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l59 lab=trim_b0}
C {lab_pin.sym} 440 870 0 0 {name=l60 lab=ngate0}
C {lab_pin.sym} 440 930 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 440 900 0 0 {name=l62 lab=vdd}
T {static gate pass, small} 460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 900 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 900 0 0 {name=l63 lab=trim_b0}
C {lab_pin.sym} 860 870 0 0 {name=l64 lab=ngate0}
C {lab_pin.sym} 860 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 860 900 0 0 {name=l66 lab=vss}
T {static gate clamp, small} 880 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 900 0 0 {name=l67 lab=trim0}
C {lab_pin.sym} 1280 870 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 1280 930 0 0 {name=l69 lab=pgate0}
C {lab_pin.sym} 1280 900 0 0 {name=l70 lab=vss}
T {static gate pass, small} 1300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 900 0 0 {name=l71 lab=trim_b0}
C {lab_pin.sym} 1700 870 0 0 {name=l72 lab=pgate0}
C {lab_pin.sym} 1700 930 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 1700 900 0 0 {name=l74 lab=vdd}
T {static gate pass, small} 1720 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 900 0 0 {name=l75 lab=trim0}
C {lab_pin.sym} 2120 870 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2120 930 0 0 {name=l77 lab=pgate0}
C {lab_pin.sym} 2120 900 0 0 {name=l78 lab=vdd}
T {static gate clamp, small} 2140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M16 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l79 lab=ngate1}
C {lab_pin.sym} 20 1170 0 0 {name=l80 lab=dn_source}
C {lab_pin.sym} 20 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l82 lab=vss}
T {trim bit 1, 2 units} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=M17 l=0.5u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l83 lab=pgate1}
C {lab_pin.sym} 440 1170 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 440 1230 0 0 {name=l85 lab=up_source}
C {lab_pin.sym} 440 1200 0 0 {name=l86 lab=vdd}
T {trim bit 1, 2 units} 460 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l87 lab=trim1}
C {lab_pin.sym} 860 1170 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 860 1230 0 0 {name=l89 lab=ngate1}
C {lab_pin.sym} 860 1200 0 0 {name=l90 lab=vss}
T {static gate pass, small} 880 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 0 {name=l91 lab=trim_b1}
C {lab_pin.sym} 1280 1170 0 0 {name=l92 lab=ngate1}
C {lab_pin.sym} 1280 1230 0 0 {name=l93 lab=ibias}
C {lab_pin.sym} 1280 1200 0 0 {name=l94 lab=vdd}
T {static gate pass, small} 1300 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1200 0 0 {name=l95 lab=trim_b1}
C {lab_pin.sym} 1700 1170 0 0 {name=l96 lab=ngate1}
C {lab_pin.sym} 1700 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1700 1200 0 0 {name=l98 lab=vss}
T {static gate clamp, small} 1720 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l99 lab=trim1}
C {lab_pin.sym} 2120 1170 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 2120 1230 0 0 {name=l101 lab=pgate1}
C {lab_pin.sym} 2120 1200 0 0 {name=l102 lab=vss}
T {static gate pass, small} 2140 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=trim_b1}
C {lab_pin.sym} 20 1470 0 0 {name=l104 lab=pgate1}
C {lab_pin.sym} 20 1530 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=vdd}
T {static gate pass, small} 40 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1500 0 0 {name=l107 lab=trim1}
C {lab_pin.sym} 440 1470 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 440 1530 0 0 {name=l109 lab=pgate1}
C {lab_pin.sym} 440 1500 0 0 {name=l110 lab=vdd}
T {static gate clamp, small} 460 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1500 0 0 {name=M24 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1500 0 0 {name=l111 lab=ngate2}
C {lab_pin.sym} 860 1470 0 0 {name=l112 lab=dn_source}
C {lab_pin.sym} 860 1530 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l114 lab=vss}
T {trim bit 2, 4 units} 880 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1500 0 0 {name=M25 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1500 0 0 {name=l115 lab=pgate2}
C {lab_pin.sym} 1280 1470 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1280 1530 0 0 {name=l117 lab=up_source}
C {lab_pin.sym} 1280 1500 0 0 {name=l118 lab=vdd}
T {trim bit 2, 4 units} 1300 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1500 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1500 0 0 {name=l119 lab=trim2}
C {lab_pin.sym} 1700 1470 0 0 {name=l120 lab=ibias}
C {lab_pin.sym} 1700 1530 0 0 {name=l121 lab=ngate2}
C {lab_pin.sym} 1700 1500 0 0 {name=l122 lab=vss}
T {static gate pass, small} 1720 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1500 0 0 {name=l123 lab=trim_b2}
C {lab_pin.sym} 2120 1470 0 0 {name=l124 lab=ngate2}
C {lab_pin.sym} 2120 1530 0 0 {name=l125 lab=ibias}
C {lab_pin.sym} 2120 1500 0 0 {name=l126 lab=vdd}
T {static gate pass, small} 2140 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l127 lab=trim_b2}
C {lab_pin.sym} 20 1770 0 0 {name=l128 lab=ngate2}
C {lab_pin.sym} 20 1830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l130 lab=vss}
T {static gate clamp, small} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1800 0 0 {name=l131 lab=trim2}
C {lab_pin.sym} 440 1770 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 440 1830 0 0 {name=l133 lab=pgate2}
C {lab_pin.sym} 440 1800 0 0 {name=l134 lab=vss}
T {static gate pass, small} 460 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1800 0 0 {name=l135 lab=trim_b2}
C {lab_pin.sym} 860 1770 0 0 {name=l136 lab=pgate2}
C {lab_pin.sym} 860 1830 0 0 {name=l137 lab=vbp}
C {lab_pin.sym} 860 1800 0 0 {name=l138 lab=vdd}
T {static gate pass, small} 880 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1800 0 0 {name=l139 lab=trim2}
C {lab_pin.sym} 1280 1770 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1280 1830 0 0 {name=l141 lab=pgate2}
C {lab_pin.sym} 1280 1800 0 0 {name=l142 lab=vdd}
T {static gate clamp, small} 1300 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=M32 l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1800 0 0 {name=l143 lab=ngate3}
C {lab_pin.sym} 1700 1770 0 0 {name=l144 lab=dn_source}
C {lab_pin.sym} 1700 1830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1700 1800 0 0 {name=l146 lab=vss}
T {trim bit 3, 8 units} 1720 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=M33 l=0.5u w=5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l147 lab=pgate3}
C {lab_pin.sym} 2120 1770 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 2120 1830 0 0 {name=l149 lab=up_source}
C {lab_pin.sym} 2120 1800 0 0 {name=l150 lab=vdd}
T {trim bit 3, 8 units} 2140 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l151 lab=trim3}
C {lab_pin.sym} 20 2070 0 0 {name=l152 lab=ibias}
C {lab_pin.sym} 20 2130 0 0 {name=l153 lab=ngate3}
C {lab_pin.sym} 20 2100 0 0 {name=l154 lab=vss}
T {static gate pass, small} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2100 0 0 {name=l155 lab=trim_b3}
C {lab_pin.sym} 440 2070 0 0 {name=l156 lab=ngate3}
C {lab_pin.sym} 440 2130 0 0 {name=l157 lab=ibias}
C {lab_pin.sym} 440 2100 0 0 {name=l158 lab=vdd}
T {static gate pass, small} 460 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2100 0 0 {name=l159 lab=trim_b3}
C {lab_pin.sym} 860 2070 0 0 {name=l160 lab=ngate3}
C {lab_pin.sym} 860 2130 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 860 2100 0 0 {name=l162 lab=vss}
T {static gate clamp, small} 880 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2100 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2100 0 0 {name=l163 lab=trim3}
C {lab_pin.sym} 1280 2070 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 1280 2130 0 0 {name=l165 lab=pgate3}
C {lab_pin.sym} 1280 2100 0 0 {name=l166 lab=vss}
T {static gate pass, small} 1300 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2100 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2100 0 0 {name=l167 lab=trim_b3}
C {lab_pin.sym} 1700 2070 0 0 {name=l168 lab=pgate3}
C {lab_pin.sym} 1700 2130 0 0 {name=l169 lab=vbp}
C {lab_pin.sym} 1700 2100 0 0 {name=l170 lab=vdd}
T {static gate pass, small} 1720 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2100 0 0 {name=l171 lab=trim3}
C {lab_pin.sym} 2120 2070 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 2120 2130 0 0 {name=l173 lab=pgate3}
C {lab_pin.sym} 2120 2100 0 0 {name=l174 lab=vdd}
T {static gate clamp, small} 2140 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l175 lab=up_out_b}
C {lab_pin.sym} 20 2370 0 0 {name=l176 lab=up_source}
C {lab_pin.sym} 20 2430 0 0 {name=l177 lab=vctrl}
C {lab_pin.sym} 20 2400 0 0 {name=l178 lab=vdd}
T {5 ff gate, 30 mv drop at 45 ua} 40 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2400 0 0 {name=l179 lab=up}
C {lab_pin.sym} 440 2370 0 0 {name=l180 lab=up_source}
C {lab_pin.sym} 440 2430 0 0 {name=l181 lab=dump}
C {lab_pin.sym} 440 2400 0 0 {name=l182 lab=vdd}
T {as output switch} 460 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2400 0 0 {name=l183 lab=dn_out}
C {lab_pin.sym} 860 2370 0 0 {name=l184 lab=dn_output}
C {lab_pin.sym} 860 2430 0 0 {name=l185 lab=dn_source}
C {lab_pin.sym} 860 2400 0 0 {name=l186 lab=vss}
T {3 ff gate, strong at low vctrl} 880 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2400 0 0 {name=l187 lab=dnb}
C {lab_pin.sym} 1280 2370 0 0 {name=l188 lab=dump}
C {lab_pin.sym} 1280 2430 0 0 {name=l189 lab=dn_source}
C {lab_pin.sym} 1280 2400 0 0 {name=l190 lab=vss}
T {as output switch} 1300 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=M44 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2400 0 0 {name=l191 lab=hold_b}
C {lab_pin.sym} 1700 2370 0 0 {name=l192 lab=vctrl}
C {lab_pin.sym} 1700 2430 0 0 {name=l193 lab=dn_output}
C {lab_pin.sym} 1700 2400 0 0 {name=l194 lab=vss}
T {static, wide for low drop at low vctrl} 1720 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2400 0 0 {name=l195 lab=hold}
C {lab_pin.sym} 2120 2370 0 0 {name=l196 lab=dump}
C {lab_pin.sym} 2120 2430 0 0 {name=l197 lab=dn_source}
C {lab_pin.sym} 2120 2400 0 0 {name=l198 lab=vss}
T {static, dn path to dump in hold} 2140 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M46 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l199 lab=hold_b}
C {lab_pin.sym} 20 2670 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 20 2730 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 20 2700 0 0 {name=l202 lab=vdd}
T {long for low leakage at 125 c} 40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2700 0 0 {name=M47 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2700 0 0 {name=l203 lab=vbp}
C {lab_pin.sym} 440 2670 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 440 2730 0 0 {name=l205 lab=replica_up}
C {lab_pin.sym} 440 2700 0 0 {name=l206 lab=vdd}
T {four units, second stage of matching loop} 460 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2700 0 0 {name=M48 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2700 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 860 2670 0 0 {name=l208 lab=replica_up}
C {lab_pin.sym} 860 2730 0 0 {name=l209 lab=replica}
C {lab_pin.sym} 860 2700 0 0 {name=l210 lab=vdd}
T {up switch scaled to four units} 880 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2700 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2700 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1280 2670 0 0 {name=l212 lab=replica_block}
C {lab_pin.sym} 1280 2730 0 0 {name=l213 lab=replica_down}
C {lab_pin.sym} 1280 2700 0 0 {name=l214 lab=vss}
T {dn switch scaled, widened for narrow width} 1300 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2700 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2700 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1700 2670 0 0 {name=l216 lab=replica}
C {lab_pin.sym} 1700 2730 0 0 {name=l217 lab=replica_block}
C {lab_pin.sym} 1700 2700 0 0 {name=l218 lab=vss}
T {hold block scaled, widened for narrow width} 1720 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=M51 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2700 0 0 {name=l219 lab=ibias}
C {lab_pin.sym} 2120 2670 0 0 {name=l220 lab=replica_down}
C {lab_pin.sym} 2120 2730 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2120 2700 0 0 {name=l222 lab=vss}
T {four units} 2140 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l223 lab=vbp}
C {lab_pin.sym} 0 3030 0 0 {name=l224 lab=compensation}
T {0.75 pf miller, splits vbp and replica poles} 40 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3000 0 0 {name=R1 w=0.5u l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2970 0 0 {name=l225 lab=compensation}
C {lab_pin.sym} 420 3030 0 0 {name=l226 lab=replica}
T {12 kohm, zero of miller loop in left half} 460 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=M52 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3000 0 0 {name=l227 lab=replica}
C {lab_pin.sym} 860 2970 0 0 {name=l228 lab=match_source}
C {lab_pin.sym} 860 3030 0 0 {name=l229 lab=match_ntail}
C {lab_pin.sym} 860 3000 0 0 {name=l230 lab=vss}
T {matching n pair, long against dibl} 880 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3000 0 0 {name=M53 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 3000 0 0 {name=l231 lab=vctrl}
C {lab_pin.sym} 1280 2970 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 1280 3030 0 0 {name=l233 lab=match_ntail}
C {lab_pin.sym} 1280 3000 0 0 {name=l234 lab=vss}
T {matching n pair, long against dibl} 1300 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3000 0 0 {name=M54 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3000 0 0 {name=l235 lab=ibias}
C {lab_pin.sym} 1700 2970 0 0 {name=l236 lab=match_ntail}
C {lab_pin.sym} 1700 3030 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1700 3000 0 0 {name=l238 lab=vss}
T {matching n tail, 2 units} 1720 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=M55 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3000 0 0 {name=l239 lab=match_source}
C {lab_pin.sym} 2120 2970 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 2120 3030 0 0 {name=l241 lab=match_source}
C {lab_pin.sym} 2120 3000 0 0 {name=l242 lab=vdd}
T {matching summing diode, wide for low vsg} 2140 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=M56 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l243 lab=match_source}
C {lab_pin.sym} 20 3270 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 20 3330 0 0 {name=l245 lab=vbp}
C {lab_pin.sym} 20 3300 0 0 {name=l246 lab=vdd}
T {matching output source, as diode} 40 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3300 0 0 {name=M57 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3300 0 0 {name=l247 lab=replica}
C {lab_pin.sym} 440 3270 0 0 {name=l248 lab=match_ptail}
C {lab_pin.sym} 440 3330 0 0 {name=l249 lab=match_sink}
C {lab_pin.sym} 440 3300 0 0 {name=l250 lab=vdd}
T {matching p pair, covers low vctrl} 460 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3300 0 0 {name=M58 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3300 0 0 {name=l251 lab=vctrl}
C {lab_pin.sym} 860 3270 0 0 {name=l252 lab=match_ptail}
C {lab_pin.sym} 860 3330 0 0 {name=l253 lab=match_fold}
C {lab_pin.sym} 860 3300 0 0 {name=l254 lab=vdd}
T {matching p pair, covers low vctrl} 880 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3300 0 0 {name=M59 l=0.5u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3300 0 0 {name=l255 lab=pbias}
C {lab_pin.sym} 1280 3270 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 1280 3330 0 0 {name=l257 lab=match_ptail}
C {lab_pin.sym} 1280 3300 0 0 {name=l258 lab=vdd}
T {matching p tail, 2 units} 1300 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3300 0 0 {name=M60 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3300 0 0 {name=l259 lab=match_sink}
C {lab_pin.sym} 1700 3270 0 0 {name=l260 lab=match_sink}
C {lab_pin.sym} 1700 3330 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1700 3300 0 0 {name=l262 lab=vss}
T {matching diode, long} 1720 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3300 0 0 {name=M61 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3300 0 0 {name=l263 lab=match_sink}
C {lab_pin.sym} 2120 3270 0 0 {name=l264 lab=vbp}
C {lab_pin.sym} 2120 3330 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2120 3300 0 0 {name=l266 lab=vss}
T {matching output sink, as diode} 2140 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M62 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l267 lab=match_fold}
C {lab_pin.sym} 20 3570 0 0 {name=l268 lab=match_fold}
C {lab_pin.sym} 20 3630 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l270 lab=vss}
T {matching diode, long} 40 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3600 0 0 {name=M63 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 3600 0 0 {name=l271 lab=match_fold}
C {lab_pin.sym} 440 3570 0 0 {name=l272 lab=match_source}
C {lab_pin.sym} 440 3630 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 440 3600 0 0 {name=l274 lab=vss}
T {matching folds p pair into summing diode} 460 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3600 0 0 {name=M64 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3600 0 0 {name=l275 lab=vctrl}
C {lab_pin.sym} 860 3570 0 0 {name=l276 lab=buffer_source}
C {lab_pin.sym} 860 3630 0 0 {name=l277 lab=buffer_ntail}
C {lab_pin.sym} 860 3600 0 0 {name=l278 lab=vss}
T {buffer n pair, long against dibl} 880 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3600 0 0 {name=M65 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 3600 0 0 {name=l279 lab=dump}
C {lab_pin.sym} 1280 3570 0 0 {name=l280 lab=dump}
C {lab_pin.sym} 1280 3630 0 0 {name=l281 lab=buffer_ntail}
C {lab_pin.sym} 1280 3600 0 0 {name=l282 lab=vss}
T {buffer n pair, long against dibl} 1300 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=M66 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3600 0 0 {name=l283 lab=ibias}
C {lab_pin.sym} 1700 3570 0 0 {name=l284 lab=buffer_ntail}
C {lab_pin.sym} 1700 3630 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1700 3600 0 0 {name=l286 lab=vss}
T {buffer n tail, 4 units} 1720 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=M67 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3600 0 0 {name=l287 lab=buffer_source}
C {lab_pin.sym} 2120 3570 0 0 {name=l288 lab=vdd}
C {lab_pin.sym} 2120 3630 0 0 {name=l289 lab=buffer_source}
C {lab_pin.sym} 2120 3600 0 0 {name=l290 lab=vdd}
T {buffer summing diode, wide for low vsg} 2140 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=M68 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3900 0 0 {name=l291 lab=buffer_source}
C {lab_pin.sym} 20 3870 0 0 {name=l292 lab=vdd}
C {lab_pin.sym} 20 3930 0 0 {name=l293 lab=dump}
C {lab_pin.sym} 20 3900 0 0 {name=l294 lab=vdd}
T {buffer output source, as diode} 40 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3900 0 0 {name=M69 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3900 0 0 {name=l295 lab=vctrl}
C {lab_pin.sym} 440 3870 0 0 {name=l296 lab=buffer_ptail}
C {lab_pin.sym} 440 3930 0 0 {name=l297 lab=buffer_sink}
C {lab_pin.sym} 440 3900 0 0 {name=l298 lab=vdd}
T {buffer p pair, covers low vctrl} 460 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3900 0 0 {name=M70 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3900 0 0 {name=l299 lab=dump}
C {lab_pin.sym} 860 3870 0 0 {name=l300 lab=buffer_ptail}
C {lab_pin.sym} 860 3930 0 0 {name=l301 lab=buffer_fold}
C {lab_pin.sym} 860 3900 0 0 {name=l302 lab=vdd}
T {buffer p pair, covers low vctrl} 880 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3900 0 0 {name=M71 l=0.5u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3900 0 0 {name=l303 lab=pbias}
C {lab_pin.sym} 1280 3870 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1280 3930 0 0 {name=l305 lab=buffer_ptail}
C {lab_pin.sym} 1280 3900 0 0 {name=l306 lab=vdd}
T {buffer p tail, 4 units} 1300 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3900 0 0 {name=M72 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3900 0 0 {name=l307 lab=buffer_sink}
C {lab_pin.sym} 1700 3870 0 0 {name=l308 lab=buffer_sink}
C {lab_pin.sym} 1700 3930 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1700 3900 0 0 {name=l310 lab=vss}
T {buffer diode, long} 1720 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3900 0 0 {name=M73 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 3900 0 0 {name=l311 lab=buffer_sink}
C {lab_pin.sym} 2120 3870 0 0 {name=l312 lab=dump}
C {lab_pin.sym} 2120 3930 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 2120 3900 0 0 {name=l314 lab=vss}
T {buffer output sink, as diode} 2140 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=M74 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4200 0 0 {name=l315 lab=buffer_fold}
C {lab_pin.sym} 20 4170 0 0 {name=l316 lab=buffer_fold}
C {lab_pin.sym} 20 4230 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 20 4200 0 0 {name=l318 lab=vss}
T {buffer diode, long} 40 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4200 0 0 {name=M75 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 4200 0 0 {name=l319 lab=buffer_fold}
C {lab_pin.sym} 440 4170 0 0 {name=l320 lab=buffer_source}
C {lab_pin.sym} 440 4230 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 440 4200 0 0 {name=l322 lab=vss}
T {buffer folds p pair into summing diode} 460 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 4200 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4170 0 0 {name=l323 lab=dump}
C {lab_pin.sym} 840 4230 0 0 {name=l324 lab=vss}
T {0.5 pf holds dump through a pulse} 880 4120 0 0 0.2 0.2 {}
C {ipin.sym} -300 -690 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -660 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 -630 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -600 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 -570 0 0 {name=p5 lab=trim3}
C {ipin.sym} -300 -540 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -510 0 0 {name=p7 lab=trim1}
C {ipin.sym} -300 -480 0 0 {name=p8 lab=trim0}
C {ipin.sym} -300 -450 0 0 {name=p9 lab=hold}
C {ipin.sym} -300 -420 0 0 {name=p10 lab=ibias}
C {iopin.sym} -300 -390 0 0 {name=p11 lab=vctrl}
C {iopin.sym} -300 -360 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p13 lab=vss}
