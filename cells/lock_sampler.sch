v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -450 0 0 {name=p1 lab=tap0}
C {ipin.sym} -500 -480 0 0 {name=p2 lab=tap11}
C {ipin.sym} -500 -510 0 0 {name=p3 lab=tap15}
C {ipin.sym} -500 -540 0 0 {name=p4 lab=tap17}
C {opin.sym} -350 -570 0 0 {name=p5 lab=s11}
C {opin.sym} -350 -600 0 0 {name=p6 lab=s15}
C {opin.sym} -350 -630 0 0 {name=p7 lab=s17}
C {iopin.sym} -350 -660 0 0 {name=p8 lab=vdd}
C {iopin.sym} -350 -690 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -300 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 -200 0 0 {name=l1 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -260 -200 2 0 {name=l2 sig_type=std_logic lab=clock}
T {one small input on tap_b0} -360 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -220 0 0 {name=l3 sig_type=std_logic lab=clock}
C {lab_pin.sym} -90 -200 0 0 {name=l4 sig_type=std_logic lab=tap11}
C {lab_pin.sym} -90 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 -220 2 0 {name=l6 sig_type=std_logic lab=s11}
C {lab_pin.sym} 90 -200 2 0 {name=l7 sig_type=std_logic lab=spare11}
T {kit flop, one d pin per tap} -60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 -230 0 0 {name=l8 sig_type=std_logic lab=s11}
C {lab_pin.sym} 250 -170 0 0 {name=l9 sig_type=std_logic lab=vss}
T {estimated wire to the logic} 190 -155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l10 sig_type=std_logic lab=clock}
C {lab_pin.sym} -90 0 0 0 {name=l11 sig_type=std_logic lab=tap15}
C {lab_pin.sym} -90 20 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 -20 2 0 {name=l13 sig_type=std_logic lab=s15}
C {lab_pin.sym} 90 0 2 0 {name=l14 sig_type=std_logic lab=spare15}
T {kit flop, one d pin per tap} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l15 sig_type=std_logic lab=s15}
C {lab_pin.sym} 250 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {estimated wire to the logic} 190 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l17 sig_type=std_logic lab=clock}
C {lab_pin.sym} -90 200 0 0 {name=l18 sig_type=std_logic lab=tap17}
C {lab_pin.sym} -90 220 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 180 2 0 {name=l20 sig_type=std_logic lab=s17}
C {lab_pin.sym} 90 200 2 0 {name=l21 sig_type=std_logic lab=spare17}
T {kit flop, one d pin per tap} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 170 0 0 {name=l22 sig_type=std_logic lab=s17}
C {lab_pin.sym} 250 230 0 0 {name=l23 sig_type=std_logic lab=vss}
T {estimated wire to the logic} 190 245 0 0 0.2 0.2 {}
T {taps arrive inverted, so the flops sample at the falling edge of tap 0} -300 -350 0 0 0.2 0.2 {}
