v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -450 0 0 {name=p1 lab=ref}
C {opin.sym} -350 -480 0 0 {name=p2 lab=ref_ok}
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
