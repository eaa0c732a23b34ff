v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.2u l=18.2u m=6 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {six 0.5 pf units, 3 pf sets the loop gain with the trim range} 40 -80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 -330 0 0 {name=p2 lab=vss}
