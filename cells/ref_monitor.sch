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
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 -700 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 -720 0 0 {name=l201 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1410 -700 0 0 {name=l202 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 1410 -680 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1590 -720 2 0 {name=l204 sig_type=std_logic lab=phase}
C {lab_pin.sym} 1590 -700 2 0 {name=l205 sig_type=std_logic lab=phase_b}
T {toggles on each falling ref edge, so the phase is steady at every rising edge} 1440 -655 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 -700 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 -700 0 0 {name=l206 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1840 -700 2 0 {name=l207 sig_type=std_logic lab=low_late}
T {outlasts the flop's clock to output, so neither reset glitches} 1740 -655 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2050 -700 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 -700 0 0 {name=l208 sig_type=std_logic lab=low_late}
C {lab_pin.sym} 2090 -700 2 0 {name=l209 sig_type=std_logic lab=rate_clock}
T {clocks the comparator and releases the ramps} 1990 -655 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2300 -700 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 -720 0 0 {name=l210 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 2240 -680 0 0 {name=l211 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2360 -700 2 0 {name=l212 sig_type=std_logic lab=reset_first}
T {first ramp held empty in the low half before its period} 2240 -655 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2600 -700 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2540 -720 0 0 {name=l213 sig_type=std_logic lab=phase}
C {lab_pin.sym} 2540 -680 0 0 {name=l214 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2660 -700 2 0 {name=l215 sig_type=std_logic lab=reset_second}
T {second ramp held empty in the low half before its period} 2540 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M23 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l216 sig_type=std_logic lab=reset_first}
C {lab_pin.sym} 1520 70 2 0 {name=l217 sig_type=std_logic lab=ramp_first}
C {lab_pin.sym} 1520 130 2 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 2 0 {name=l219 sig_type=std_logic lab=vss}
T {empties the ramp well inside half a period} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M24 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l220 sig_type=std_logic lab=reset_second}
C {lab_pin.sym} 1720 70 2 0 {name=l221 sig_type=std_logic lab=ramp_second}
C {lab_pin.sym} 1720 130 2 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 2 0 {name=l223 sig_type=std_logic lab=vss}
T {empties the ramp well inside half a period} 1640 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=R1 w=1e-6 l=94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 130 0 0 {name=l225 sig_type=std_logic lab=ramp_first}
T {ramp resistor, sets the rate limit with C4} 1840 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=R5 w=1e-6 l=94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 130 0 0 {name=l227 sig_type=std_logic lab=ramp_second}
T {ramp resistor, sets the rate limit with C6} 2040 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 100 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=l228 sig_type=std_logic lab=ramp_first}
C {lab_pin.sym} 2300 130 0 0 {name=l229 sig_type=std_logic lab=vss}
T {about 200 fF, most of the ramp capacitance} 2240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 100 0 0 {name=C6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 70 0 0 {name=l230 sig_type=std_logic lab=ramp_second}
C {lab_pin.sym} 2500 130 0 0 {name=l231 sig_type=std_logic lab=vss}
T {about 200 fF, most of the ramp capacitance} 2440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l232 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 1720 -130 2 0 {name=l233 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 -70 2 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -100 2 0 {name=l235 sig_type=std_logic lab=vss}
T {tail, fires on each rising ref edge} 1640 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=M25 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l236 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 1520 -280 2 0 {name=l237 sig_type=std_logic lab=tail_first}
C {lab_pin.sym} 1520 -220 2 0 {name=l238 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 -250 2 0 {name=l239 sig_type=std_logic lab=vss}
T {selects the ramp that has run a whole period} 1440 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -250 0 0 {name=M26 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -250 0 0 {name=l240 sig_type=std_logic lab=phase}
C {lab_pin.sym} 1920 -280 2 0 {name=l241 sig_type=std_logic lab=tail_second}
C {lab_pin.sym} 1920 -220 2 0 {name=l242 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1920 -250 2 0 {name=l243 sig_type=std_logic lab=vss}
T {selects the ramp that has run a whole period} 1840 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l244 sig_type=std_logic lab=ramp_first}
C {lab_pin.sym} 1420 -430 2 0 {name=l245 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1420 -370 2 0 {name=l246 sig_type=std_logic lab=tail_first}
C {lab_pin.sym} 1420 -400 2 0 {name=l247 sig_type=std_logic lab=vss}
T {input pair, long for offset, narrow for little kickback} 1340 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l248 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 1620 -430 2 0 {name=l249 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1620 -370 2 0 {name=l250 sig_type=std_logic lab=tail_first}
C {lab_pin.sym} 1620 -400 2 0 {name=l251 sig_type=std_logic lab=vss}
T {input pair, long for offset, narrow for little kickback} 1540 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=M27 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l252 sig_type=std_logic lab=ramp_second}
C {lab_pin.sym} 1820 -430 2 0 {name=l253 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1820 -370 2 0 {name=l254 sig_type=std_logic lab=tail_second}
C {lab_pin.sym} 1820 -400 2 0 {name=l255 sig_type=std_logic lab=vss}
T {input pair, long for offset, narrow for little kickback} 1740 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l256 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 2020 -430 2 0 {name=l257 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 2020 -370 2 0 {name=l258 sig_type=std_logic lab=tail_second}
C {lab_pin.sym} 2020 -400 2 0 {name=l259 sig_type=std_logic lab=vss}
T {input pair, long for offset, narrow for little kickback} 1940 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -550 0 0 {name=M15 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -550 0 0 {name=l260 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1620 -580 2 0 {name=l261 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1620 -520 2 0 {name=l262 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1620 -550 2 0 {name=l263 sig_type=std_logic lab=vss}
T {regenerative pair, twice min length for offset} 1540 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -550 0 0 {name=M16 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -550 0 0 {name=l264 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1820 -580 2 0 {name=l265 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1820 -520 2 0 {name=l266 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1820 -550 2 0 {name=l267 sig_type=std_logic lab=vss}
T {regenerative pair, twice min length for offset} 1740 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -550 0 0 {name=M17 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -550 0 0 {name=l268 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2220 -580 2 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -520 2 0 {name=l270 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2220 -550 2 0 {name=l271 sig_type=std_logic lab=vdd}
T {regenerative pair, twice min length for offset} 2140 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=M18 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -550 0 0 {name=l272 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2420 -580 2 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -520 2 0 {name=l274 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2420 -550 2 0 {name=l275 sig_type=std_logic lab=vdd}
T {regenerative pair, twice min length for offset} 2340 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=l276 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2220 -430 2 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -370 2 0 {name=l278 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2220 -400 2 0 {name=l279 sig_type=std_logic lab=vdd}
T {precharge, min size} 2140 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l280 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2420 -430 2 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -370 2 0 {name=l282 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2420 -400 2 0 {name=l283 sig_type=std_logic lab=vdd}
T {precharge, min size} 2340 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 0 {name=l284 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2220 -280 2 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -220 2 0 {name=l286 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 2220 -250 2 0 {name=l287 sig_type=std_logic lab=vdd}
T {precharge, min size} 2140 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=l288 sig_type=std_logic lab=rate_clock}
C {lab_pin.sym} 2420 -280 2 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -220 2 0 {name=l290 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 2420 -250 2 0 {name=l291 sig_type=std_logic lab=vdd}
T {precharge, min size} 2340 -205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2700 -550 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2660 -550 0 0 {name=l292 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2740 -550 2 0 {name=l293 sig_type=std_logic lab=slow_pulse}
T {equal loads on both comparator outputs} 2640 -505 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2700 -400 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2660 -400 0 0 {name=l294 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2740 -400 2 0 {name=l295 sig_type=std_logic lab=fast_pulse}
T {equal loads on both comparator outputs} 2640 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2950 -550 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2890 -570 0 0 {name=l296 sig_type=std_logic lab=slow_pulse}
C {lab_pin.sym} 2890 -530 0 0 {name=l297 sig_type=std_logic lab=slow_level}
C {lab_pin.sym} 3010 -550 2 0 {name=l298 sig_type=std_logic lab=fast_level}
T {holds the decision through precharge} 2890 -505 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2950 -400 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2890 -420 0 0 {name=l299 sig_type=std_logic lab=fast_pulse}
C {lab_pin.sym} 2890 -380 0 0 {name=l300 sig_type=std_logic lab=fast_level}
C {lab_pin.sym} 3010 -400 2 0 {name=l301 sig_type=std_logic lab=slow_level}
T {holds the decision through precharge} 2890 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3200 -550 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3160 -550 0 0 {name=l302 sig_type=std_logic lab=slow_level}
C {lab_pin.sym} 3240 -550 2 0 {name=l303 sig_type=std_logic lab=ref_fast}
T {min size, drives a logic input} 3140 -505 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3200 -400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3160 -400 0 0 {name=l304 sig_type=std_logic lab=fast_level}
C {lab_pin.sym} 3240 -400 2 0 {name=l305 sig_type=std_logic lab=fast_dummy}
T {equal load on both latch nodes} 3140 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -550 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 -580 0 0 {name=l306 sig_type=std_logic lab=ref_fast}
C {lab_pin.sym} 3400 -520 0 0 {name=l307 sig_type=std_logic lab=vss}
T {estimated wire to the logic} 3340 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2900 0 0 0 {name=R2 w=0.5e-6 l=460e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -30 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 30 0 0 {name=l309 sig_type=std_logic lab=divider_top}
T {rsil and rhigh in the ratio that cancels their temperature coefficients} 2840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2900 150 0 0 {name=R3 w=1e-6 l=6.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 120 0 0 {name=l310 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 2900 180 0 0 {name=l311 sig_type=std_logic lab=threshold}
T {the top spreads more than rppd, so the threshold falls where R1 C4 runs slow} 2840 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 300 0 0 {name=R4 w=0.5e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 270 0 0 {name=l312 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 2900 330 0 0 {name=l313 sig_type=std_logic lab=vss}
T {twice the top for 2/3 vdd, about 27 uA} 2840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3150 150 0 0 {name=C5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 120 0 0 {name=l314 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 3150 180 0 0 {name=l315 sig_type=std_logic lab=vss}
T {as large as a ramp's, so that kickback lands on both inputs alike} 3090 195 0 0 0.2 0.2 {}
T {Two ramps take turns. Each starts at a rising ref edge, is compared at the next and is emptied in the low half of the period after that, so the comparator has decided long before its ramp is reset and no decision carries into the next. ref_fast is high when a ramp is still under the threshold at the edge that ends its period. Both ends of the comparison are ratios of vdd, so the limit follows the passives and not the supply.} 1400 450 0 0 0.2 0.2 {}
