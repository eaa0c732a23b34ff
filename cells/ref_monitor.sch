v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -450 0 0 {name=p1 lab=ref}
C {opin.sym} -350 -480 0 0 {name=p2 lab=ref_ok}
C {opin.sym} -350 -570 0 0 {name=p5 lab=ref_fast}
C {iopin.sym} -350 -510 0 0 {name=p3 lab=vdd}
C {iopin.sym} -350 -540 0 0 {name=p4 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -200 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -360 -200 2 0 {name=l2 sig_type=std_logic lab=ref_b}
T {single min load on ref} -460 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -250 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -250 0 0 {name=l3 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} -160 -250 2 0 {name=l4 sig_type=std_logic lab=ref_early}
T {min size} -260 -205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -200 -150 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -150 0 0 {name=l5 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} -160 -150 2 0 {name=l6 sig_type=std_logic lab=ref_b_late}
T {sets the discharge pulse, about 110 ps} -260 -105 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -150 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -150 0 0 {name=l7 sig_type=std_logic lab=ref_b_late}
C {lab_pin.sym} 40 -150 2 0 {name=l8 sig_type=std_logic lab=ref_late}
T {min size} -60 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 220 -90 2 0 {name=l10 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 220 -30 2 0 {name=l11 sig_type=std_logic lab=fall_stack}
C {lab_pin.sym} 220 -60 2 0 {name=l12 sig_type=std_logic lab=vss}
T {min length, empties the ramp in a few edges} 140 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l13 sig_type=std_logic lab=ref_late}
C {lab_pin.sym} 220 30 2 0 {name=l14 sig_type=std_logic lab=fall_stack}
C {lab_pin.sym} 220 90 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 2 0 {name=l16 sig_type=std_logic lab=vss}
T {min length, empties the ramp in a few edges} 140 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l17 sig_type=std_logic lab=ref_early}
C {lab_pin.sym} 420 -90 2 0 {name=l18 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 420 -30 2 0 {name=l19 sig_type=std_logic lab=rise_stack}
C {lab_pin.sym} 420 -60 2 0 {name=l20 sig_type=std_logic lab=vss}
T {min length, empties the ramp in a few edges} 340 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l21 sig_type=std_logic lab=ref_b_late}
C {lab_pin.sym} 420 30 2 0 {name=l22 sig_type=std_logic lab=rise_stack}
C {lab_pin.sym} 420 90 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 2 0 {name=l24 sig_type=std_logic lab=vss}
T {min length, empties the ramp in a few edges} 340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -230 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -170 2 0 {name=l27 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 620 -200 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {long channel for about 0.5 ua} 540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l29 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 600 30 0 0 {name=l30 sig_type=std_logic lab=vss}
T {about 100 ns to the upper trip point} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l31 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 -330 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 2 0 {name=l33 sig_type=std_logic lab=upper}
C {lab_pin.sym} 820 -300 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {schmitt stack, min length} 740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l35 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 -210 2 0 {name=l36 sig_type=std_logic lab=upper}
C {lab_pin.sym} 820 -150 2 0 {name=l37 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 820 -180 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {schmitt stack, min length} 740 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -240 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 -240 0 0 {name=l39 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 970 -270 2 0 {name=l40 sig_type=std_logic lab=upper}
C {lab_pin.sym} 970 -210 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 -240 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {sets the lower trip point} 890 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l43 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 -30 2 0 {name=l44 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 820 30 2 0 {name=l45 sig_type=std_logic lab=lower}
C {lab_pin.sym} 820 0 2 0 {name=l46 sig_type=std_logic lab=vss}
T {schmitt stack, min length} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l47 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 90 2 0 {name=l48 sig_type=std_logic lab=lower}
C {lab_pin.sym} 820 150 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 120 2 0 {name=l50 sig_type=std_logic lab=vss}
T {schmitt stack, min length} 740 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 60 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 60 0 0 {name=l51 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 970 30 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 90 2 0 {name=l53 sig_type=std_logic lab=lower}
C {lab_pin.sym} 970 60 2 0 {name=l54 sig_type=std_logic lab=vss}
T {sets the upper trip point} 890 105 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 0 0 0 {name=l55 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 990 0 2 0 {name=l56 sig_type=std_logic lab=stopped}
T {min size} 890 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 0 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 0 0 0 {name=l57 sig_type=std_logic lab=stopped}
C {lab_pin.sym} 1140 0 2 0 {name=l58 sig_type=std_logic lab=ref_ok}
T {min size, drives a logic input} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l59 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 1250 30 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire to the logic} 1190 45 0 0 0.2 0.2 {}
T {each edge of ref, rising or falling, empties the ramp, so the time-out holds for any duty cycle and either stop level.} -500 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -500 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 -500 0 0 {name=l101 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1540 -500 2 0 {name=l102 sig_type=std_logic lab=rate_clock}
T {min size, one more load on ref_b only} 1440 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l103 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 1720 -130 2 0 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 -70 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 2 0 {name=l106 sig_type=std_logic lab=vss}
T {tail, fires on each rising ref edge} 1640 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -250 0 0 {name=l107 sig_type=std_logic lab=ramp_rate}
C {lab_pin.sym} 1620 -280 2 0 {name=l108 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1620 -220 2 0 {name=l109 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 -250 2 0 {name=l110 sig_type=std_logic lab=vss}
T {input pair, large area for a small offset} 1540 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=l111 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 1820 -280 2 0 {name=l112 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1820 -220 2 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 -250 2 0 {name=l114 sig_type=std_logic lab=vss}
T {input pair, large area for a small offset} 1740 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M15 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l115 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1620 -430 2 0 {name=l116 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1620 -370 2 0 {name=l117 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1620 -400 2 0 {name=l118 sig_type=std_logic lab=vss}
T {regenerative pair, twice min length for offset} 1540 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=M16 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l119 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1820 -430 2 0 {name=l120 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1820 -370 2 0 {name=l121 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1820 -400 2 0 {name=l122 sig_type=std_logic lab=vss}
T {regenerative pair, twice min length for offset} 1740 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -550 0 0 {name=M17 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -550 0 0 {name=l123 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1620 -580 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -520 2 0 {name=l125 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1620 -550 2 0 {name=l126 sig_type=std_logic lab=vdd}
T {regenerative pair, twice min length for offset} 1540 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -550 0 0 {name=M18 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -550 0 0 {name=l127 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1820 -580 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -520 2 0 {name=l129 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1820 -550 2 0 {name=l130 sig_type=std_logic lab=vdd}
T {regenerative pair, twice min length for offset} 1740 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -550 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -550 0 0 {name=l131 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2020 -580 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -520 2 0 {name=l133 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2020 -550 2 0 {name=l134 sig_type=std_logic lab=vdd}
T {precharge, min size} 1940 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -550 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -550 0 0 {name=l135 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2170 -580 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 -520 2 0 {name=l137 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2170 -550 2 0 {name=l138 sig_type=std_logic lab=vdd}
T {precharge, min size} 2090 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l139 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2020 -430 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -370 2 0 {name=l141 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 2020 -400 2 0 {name=l142 sig_type=std_logic lab=vdd}
T {precharge, min size} 1940 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -400 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -400 0 0 {name=l143 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2170 -430 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2170 -370 2 0 {name=l145 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 2170 -400 2 0 {name=l146 sig_type=std_logic lab=vdd}
T {precharge, min size} 2090 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 -550 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 -570 0 0 {name=l147 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2340 -530 0 0 {name=l148 sig_type=std_logic lab=fast_level}
C {lab_pin.sym} 2460 -550 2 0 {name=l149 sig_type=std_logic lab=slow_level}
T {holds the decision through precharge} 2340 -505 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 -400 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 -420 0 0 {name=l150 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2340 -380 0 0 {name=l151 sig_type=std_logic lab=slow_level}
C {lab_pin.sym} 2460 -400 2 0 {name=l152 sig_type=std_logic lab=fast_level}
T {holds the decision through precharge} 2340 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2650 -550 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2610 -550 0 0 {name=l153 sig_type=std_logic lab=slow_level}
C {lab_pin.sym} 2690 -550 2 0 {name=l154 sig_type=std_logic lab=ref_fast}
T {min size, drives a logic input} 2590 -505 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2650 -400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2610 -400 0 0 {name=l155 sig_type=std_logic lab=fast_level}
C {lab_pin.sym} 2690 -400 2 0 {name=l156 sig_type=std_logic lab=fast_dummy}
T {equal load on both latch nodes} 2590 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2850 -550 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2850 -580 0 0 {name=l157 sig_type=std_logic lab=ref_fast}
C {lab_pin.sym} 2850 -520 0 0 {name=l158 sig_type=std_logic lab=vss}
T {estimated wire to the logic} 2790 -505 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1500 100 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 100 0 0 {name=l159 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 1540 100 2 0 {name=l160 sig_type=std_logic lab=clock_first}
T {waits out the comparator decision} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 1700 100 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 100 0 0 {name=l161 sig_type=std_logic lab=clock_first}
C {lab_pin.sym} 1740 100 2 0 {name=l162 sig_type=std_logic lab=clock_second}
T {sets the reset pulse width} 1640 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 100 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 100 0 0 {name=l163 sig_type=std_logic lab=clock_second}
C {lab_pin.sym} 1940 100 2 0 {name=l164 sig_type=std_logic lab=clock_second_b}
T {min size} 1840 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2150 100 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2090 80 0 0 {name=l165 sig_type=std_logic lab=clock_first}
C {lab_pin.sym} 2090 120 0 0 {name=l166 sig_type=std_logic lab=clock_second_b}
C {lab_pin.sym} 2210 100 2 0 {name=l167 sig_type=std_logic lab=reset_b}
T {pulse between the two delays} 2090 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2400 100 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 100 0 0 {name=l168 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2440 100 2 0 {name=l169 sig_type=std_logic lab=reset_rate}
T {drives the wide reset device} 2340 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M23 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=l170 sig_type=std_logic lab=reset_rate}
C {lab_pin.sym} 2620 70 2 0 {name=l171 sig_type=std_logic lab=ramp_rate}
C {lab_pin.sym} 2620 130 2 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 2 0 {name=l173 sig_type=std_logic lab=vss}
T {empties the ramp to a few mV in the pulse} 2540 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 100 0 0 {name=R1 w=1e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 70 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 130 0 0 {name=l175 sig_type=std_logic lab=ramp_rate}
T {ramp resistor, sets the rate limit with C4} 2740 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l176 sig_type=std_logic lab=ramp_rate}
C {lab_pin.sym} 3000 130 0 0 {name=l177 sig_type=std_logic lab=vss}
T {about 200 fF, most of the ramp capacitance} 2940 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 30 0 0 {name=l179 sig_type=std_logic lab=threshold}
T {equal units make 2/3 vdd, about 8 uA} 3140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 150 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 120 0 0 {name=l180 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 3200 180 0 0 {name=l181 sig_type=std_logic lab=divider_middle}
T {equal units make 2/3 vdd, about 8 uA} 3140 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 300 0 0 {name=R4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l182 sig_type=std_logic lab=divider_middle}
C {lab_pin.sym} 3200 330 0 0 {name=l183 sig_type=std_logic lab=vss}
T {equal units make 2/3 vdd, about 8 uA} 3140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 150 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 120 0 0 {name=l184 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 3400 180 0 0 {name=l185 sig_type=std_logic lab=vss}
T {holds the threshold against comparator kickback} 3340 195 0 0 0.2 0.2 {}
T {ref_fast is high when the time from one rising ref edge to the next is shorter than the ramp R1 C4 needs, from the end of its reset, to reach 2/3 vdd. Both ends of that comparison are ratios of vdd, so the limit follows R1 C4 and not the supply.} 1500 450 0 0 0.2 0.2 {}
