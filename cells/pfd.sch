v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -530 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=hold}
C {opin.sym} -250 -590 0 0 {name=p4 lab=up}
C {opin.sym} -250 -620 0 0 {name=p5 lab=upb}
C {opin.sym} -250 -650 0 0 {name=p6 lab=dn}
C {opin.sym} -250 -680 0 0 {name=p7 lab=dnb}
C {iopin.sym} -250 -710 0 0 {name=p8 lab=vdd}
C {iopin.sym} -250 -740 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 -200 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -260 -200 2 0 {name=l2 sig_type=std_logic lab=clock_ref}
T {same cell on both inputs for zero offset} -360 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 200 0 0 {name=l3 sig_type=std_logic lab=fb}
C {lab_pin.sym} -260 200 2 0 {name=l4 sig_type=std_logic lab=clock_fb}
T {same cell on both inputs for zero offset} -360 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_sdfbbp_1.sym} 0 -200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -250 0 0 {name=l5 sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} -90 -230 0 0 {name=l6 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -90 -210 0 0 {name=l7 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -90 -190 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 -170 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 -150 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 -250 2 0 {name=l11 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 90 -230 2 0 {name=l12 sig_type=std_logic lab=q_up_b}
T {same flop on both sides for equal clock to q} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_sdfbbp_1.sym} 0 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 150 0 0 {name=l13 sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} -90 170 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 190 0 0 {name=l15 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -90 210 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -90 250 0 0 {name=l18 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 90 150 2 0 {name=l19 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 90 170 2 0 {name=l20 sig_type=std_logic lab=q_dn_b}
T {same flop on both sides for equal clock to q} -60 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 400 0 0 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} -260 400 2 0 {name=l22 sig_type=std_logic lab=hold_b}
T {static control, min size} -360 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -20 0 0 {name=l23 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 240 20 0 0 {name=l24 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 360 0 2 0 {name=l25 sig_type=std_logic lab=reset_b}
T {min size, the flop reset sets the delay} 240 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 -400 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -400 0 0 {name=l26 sig_type=std_logic lab=q_up_b}
C {lab_pin.sym} 440 -400 2 0 {name=l27 sig_type=std_logic lab=up}
T {drives 10 ff switch gate and wire} 340 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 -300 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -300 0 0 {name=l28 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 440 -300 2 0 {name=l29 sig_type=std_logic lab=upb}
T {drives 10 ff switch gate and wire} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 -400 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -400 0 0 {name=l30 sig_type=std_logic lab=up}
C {lab_pin.sym} 640 -400 2 0 {name=l31 sig_type=std_logic lab=upb}
T {latch as strong as the driver aligns the crossing} 540 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 -300 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -300 0 0 {name=l32 sig_type=std_logic lab=upb}
C {lab_pin.sym} 640 -300 2 0 {name=l33 sig_type=std_logic lab=up}
T {latch as strong as the driver aligns the crossing} 540 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 300 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 300 0 0 {name=l34 sig_type=std_logic lab=q_dn_b}
C {lab_pin.sym} 440 300 2 0 {name=l35 sig_type=std_logic lab=dn}
T {drives 10 ff switch gate and wire} 340 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 400 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 400 0 0 {name=l36 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 440 400 2 0 {name=l37 sig_type=std_logic lab=dnb}
T {drives 10 ff switch gate and wire} 340 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 300 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 300 0 0 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 300 2 0 {name=l39 sig_type=std_logic lab=dnb}
T {latch as strong as the driver aligns the crossing} 540 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 400 0 0 {name=x27 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 400 0 0 {name=l40 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 640 400 2 0 {name=l41 sig_type=std_logic lab=dn}
T {latch as strong as the driver aligns the crossing} 540 445 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -300 300 0 0 {name=x30 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 300 0 0 {name=l42 sig_type=std_logic lab=fb}
C {lab_pin.sym} -260 300 2 0 {name=l43 sig_type=std_logic lab=spare_fb}
T {dummy, matches the lock sampler clock input on tap_b0} -360 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -200 0 0 {name=x28 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -220 0 0 {name=l44 sig_type=std_logic lab=q_up_b}
C {lab_pin.sym} 240 -180 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -200 2 0 {name=l46 sig_type=std_logic lab=spare_up}
T {dummy, q_n carries the same load as q} 240 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 200 0 0 {name=x29 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 180 0 0 {name=l47 sig_type=std_logic lab=q_dn_b}
C {lab_pin.sym} 240 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 200 2 0 {name=l49 sig_type=std_logic lab=spare_dn}
T {dummy, q_n carries the same load as q} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l50 sig_type=std_logic lab=up}
C {lab_pin.sym} 900 -370 0 0 {name=l51 sig_type=std_logic lab=vss}
T {estimated wire to the pump} 840 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l52 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 -370 0 0 {name=l53 sig_type=std_logic lab=vss}
T {estimated wire to the pump} 960 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 -430 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1140 -370 0 0 {name=l55 sig_type=std_logic lab=vss}
T {estimated wire to the pump} 1080 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 -400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 0 {name=l56 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1260 -370 0 0 {name=l57 sig_type=std_logic lab=vss}
T {estimated wire to the pump} 1200 -355 0 0 0.2 0.2 {}
T {hold sets the dn flop through set_b and holds d of the up flop low, so up stays clear while ref runs} -400 550 0 0 0.2 0.2 {}
T {and an up pulse in progress is closed by the normal reset.} -400 575 0 0 0.2 0.2 {}
T {the reset needs no extra delay stage, because reset_b stays low for the flop reset to q plus the nand,} -400 610 0 0 0.2 0.2 {}
T {which is longer than the minimum reset pulse of the flop at every corner.} -400 635 0 0 0.2 0.2 {}
