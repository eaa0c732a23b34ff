v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {opin.sym} 0 -370 0 0 {name=p2 lab=out}
C {opin.sym} 0 -340 0 0 {name=p3 lab=tap_b}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=vcn}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=vcp}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=band2}
C {ipin.sym} -200 -220 0 0 {name=p7 lab=band1}
C {ipin.sym} -200 -190 0 0 {name=p8 lab=band0}
C {ipin.sym} -200 -160 0 0 {name=p9 lab=band_b2}
C {ipin.sym} -200 -130 0 0 {name=p10 lab=band_b1}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=band_b0}
C {iopin.sym} 0 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} 0 -40 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.26u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l101 lab=psrc}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 20 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=vdd}
T {shared by both stages, 2x min length for flicker, wide to stay saturated through the edge} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNS l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l105 lab=nsrc}
C {lab_pin.sym} -20 780 0 0 {name=l106 lab=vcn}
C {lab_pin.sym} 20 810 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l108 lab=vss}
T {shared by both stages, 2x min length for flicker, wide to stay saturated through the edge} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MNP l=0.26u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l109 lab=nsrc}
C {lab_pin.sym} 280 780 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 320 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l112 lab=vss}
T {off, pads nsrc to the capacitance of psrc, sized for least fall-minus-rise} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l113 lab=mid}
C {lab_pin.sym} 280 260 0 0 {name=l114 lab=in}
C {lab_pin.sym} 320 230 0 0 {name=l115 lab=psrc}
C {lab_pin.sym} 320 260 0 0 {name=l116 lab=vdd}
T {stage one, same as stage two, about 2.5 times the p starver current capacity} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l117 lab=mid}
C {lab_pin.sym} 280 520 0 0 {name=l118 lab=in}
C {lab_pin.sym} 320 550 0 0 {name=l119 lab=nsrc}
C {lab_pin.sym} 320 520 0 0 {name=l120 lab=vss}
T {stage one, same as stage two, about 2.5 times the n starver current capacity} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l121 lab=out}
C {lab_pin.sym} 580 260 0 0 {name=l122 lab=mid}
C {lab_pin.sym} 620 230 0 0 {name=l123 lab=psrc}
C {lab_pin.sym} 620 260 0 0 {name=l124 lab=vdd}
T {strong against the starver} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l125 lab=out}
C {lab_pin.sym} 580 520 0 0 {name=l126 lab=mid}
C {lab_pin.sym} 620 550 0 0 {name=l127 lab=nsrc}
C {lab_pin.sym} 620 520 0 0 {name=l128 lab=vss}
T {strong against the starver} 640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l129 lab=tap_b}
C {lab_pin.sym} 880 260 0 0 {name=l130 lab=out}
C {lab_pin.sym} 920 230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l132 lab=vdd}
T {unit tap inverter} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l133 lab=tap_b}
C {lab_pin.sym} 880 520 0 0 {name=l134 lab=out}
C {lab_pin.sym} 920 550 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 520 0 0 {name=l136 lab=vss}
T {unit tap inverter} 940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l137 lab=balance_tap}
C {lab_pin.sym} 1180 260 0 0 {name=l138 lab=mid}
C {lab_pin.sym} 1220 230 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l140 lab=vdd}
T {matches the tap inverter on out} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l141 lab=balance_tap}
C {lab_pin.sym} 1180 520 0 0 {name=l142 lab=mid}
C {lab_pin.sym} 1220 550 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l144 lab=vss}
T {matches the tap inverter on out} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MPC l=0.16u w=2.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l145 lab=balance_combiner}
C {lab_pin.sym} 1480 260 0 0 {name=l146 lab=mid}
C {lab_pin.sym} 1520 230 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1520 260 0 0 {name=l148 lab=vdd}
T {matches the combiner input on out} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNC l=0.16u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l149 lab=balance_combiner}
C {lab_pin.sym} 1480 520 0 0 {name=l150 lab=mid}
C {lab_pin.sym} 1520 550 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l152 lab=vss}
T {matches the combiner input on out} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPBUFFER l=0.13u w=6.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l153 lab=balance_buffered}
C {lab_pin.sym} 1780 260 0 0 {name=l154 lab=balance_combiner}
C {lab_pin.sym} 1820 230 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l156 lab=vdd}
T {matches the combiner's buffer on out} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MNBUFFER l=0.13u w=2.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l157 lab=balance_buffered}
C {lab_pin.sym} 1780 520 0 0 {name=l158 lab=balance_combiner}
C {lab_pin.sym} 1820 550 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1820 520 0 0 {name=l304 lab=vss}
T {matches the combiner's buffer on out} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MCN0M l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l159 lab=load_n0_mid}
C {lab_pin.sym} -20 1040 0 0 {name=l160 lab=mid}
C {lab_pin.sym} 20 1070 0 0 {name=l161 lab=load_n0_mid}
C {lab_pin.sym} 20 1040 0 0 {name=l162 lab=vss}
T {long and narrow for small off capacitance} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MSN0M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l163 lab=load_n0_mid}
C {lab_pin.sym} 280 1040 0 0 {name=l164 lab=band0}
C {lab_pin.sym} 320 1070 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l166 lab=vss}
T {switch scaled with its load} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MHN0M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l167 lab=load_n0_mid}
C {lab_pin.sym} 580 1040 0 0 {name=l168 lab=band0}
C {lab_pin.sym} 620 1010 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l170 lab=vdd}
T {keeps the off load depleted} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MCP0M l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l171 lab=load_p0_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l172 lab=mid}
C {lab_pin.sym} 20 1270 0 0 {name=l173 lab=load_p0_mid}
C {lab_pin.sym} 20 1300 0 0 {name=l174 lab=vdd}
T {long and narrow for small off capacitance} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MSP0M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l175 lab=load_p0_mid}
C {lab_pin.sym} 280 1300 0 0 {name=l176 lab=band_b0}
C {lab_pin.sym} 320 1270 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 320 1300 0 0 {name=l178 lab=vdd}
T {switch scaled with its load} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MHP0M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l179 lab=load_p0_mid}
C {lab_pin.sym} 580 1300 0 0 {name=l180 lab=band_b0}
C {lab_pin.sym} 620 1330 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l182 lab=vss}
T {keeps the off load depleted} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MCN1M l=0.8u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l183 lab=load_n1_mid}
C {lab_pin.sym} 880 1040 0 0 {name=l184 lab=mid}
C {lab_pin.sym} 920 1070 0 0 {name=l185 lab=load_n1_mid}
C {lab_pin.sym} 920 1040 0 0 {name=l186 lab=vss}
T {long and narrow for small off capacitance} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MSN1M l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l187 lab=load_n1_mid}
C {lab_pin.sym} 1180 1040 0 0 {name=l188 lab=band1}
C {lab_pin.sym} 1220 1070 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l190 lab=vss}
T {switch scaled with its load} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MHN1M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l191 lab=load_n1_mid}
C {lab_pin.sym} 1480 1040 0 0 {name=l192 lab=band1}
C {lab_pin.sym} 1520 1010 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1520 1040 0 0 {name=l194 lab=vdd}
T {keeps the off load depleted} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MCP1M l=0.8u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l195 lab=load_p1_mid}
C {lab_pin.sym} 880 1300 0 0 {name=l196 lab=mid}
C {lab_pin.sym} 920 1270 0 0 {name=l197 lab=load_p1_mid}
C {lab_pin.sym} 920 1300 0 0 {name=l198 lab=vdd}
T {long and narrow for small off capacitance} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MSP1M l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l199 lab=load_p1_mid}
C {lab_pin.sym} 1180 1300 0 0 {name=l200 lab=band_b1}
C {lab_pin.sym} 1220 1270 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l202 lab=vdd}
T {switch scaled with its load} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MHP1M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l203 lab=load_p1_mid}
C {lab_pin.sym} 1480 1300 0 0 {name=l204 lab=band_b1}
C {lab_pin.sym} 1520 1330 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1520 1300 0 0 {name=l206 lab=vss}
T {keeps the off load depleted} 1540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MCN2M l=0.8u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l207 lab=load_n2_mid}
C {lab_pin.sym} 1780 1040 0 0 {name=l208 lab=mid}
C {lab_pin.sym} 1820 1070 0 0 {name=l209 lab=load_n2_mid}
C {lab_pin.sym} 1820 1040 0 0 {name=l210 lab=vss}
T {long and narrow for small off capacitance} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MSN2M l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l211 lab=load_n2_mid}
C {lab_pin.sym} 2080 1040 0 0 {name=l212 lab=band2}
C {lab_pin.sym} 2120 1070 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l214 lab=vss}
T {switch scaled with its load} 2140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MHN2M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l215 lab=load_n2_mid}
C {lab_pin.sym} 2380 1040 0 0 {name=l216 lab=band2}
C {lab_pin.sym} 2420 1010 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 2420 1040 0 0 {name=l218 lab=vdd}
T {keeps the off load depleted} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MCP2M l=0.8u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l219 lab=load_p2_mid}
C {lab_pin.sym} 1780 1300 0 0 {name=l220 lab=mid}
C {lab_pin.sym} 1820 1270 0 0 {name=l221 lab=load_p2_mid}
C {lab_pin.sym} 1820 1300 0 0 {name=l222 lab=vdd}
T {long and narrow for small off capacitance} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MSP2M l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l223 lab=load_p2_mid}
C {lab_pin.sym} 2080 1300 0 0 {name=l224 lab=band_b2}
C {lab_pin.sym} 2120 1270 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2120 1300 0 0 {name=l226 lab=vdd}
T {switch scaled with its load} 2140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MHP2M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l227 lab=load_p2_mid}
C {lab_pin.sym} 2380 1300 0 0 {name=l228 lab=band_b2}
C {lab_pin.sym} 2420 1330 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 2420 1300 0 0 {name=l230 lab=vss}
T {keeps the off load depleted} 2440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MCN0O l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l231 lab=load_n0_out}
C {lab_pin.sym} -20 1820 0 0 {name=l232 lab=out}
C {lab_pin.sym} 20 1850 0 0 {name=l233 lab=load_n0_out}
C {lab_pin.sym} 20 1820 0 0 {name=l234 lab=vss}
T {long and narrow for small off capacitance} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MSN0O l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l235 lab=load_n0_out}
C {lab_pin.sym} 280 1820 0 0 {name=l236 lab=band0}
C {lab_pin.sym} 320 1850 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 320 1820 0 0 {name=l238 lab=vss}
T {switch scaled with its load} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1820 0 0 {name=MHN0O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1850 0 0 {name=l239 lab=load_n0_out}
C {lab_pin.sym} 580 1820 0 0 {name=l240 lab=band0}
C {lab_pin.sym} 620 1790 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 620 1820 0 0 {name=l242 lab=vdd}
T {keeps the off load depleted} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MCP0O l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l243 lab=load_p0_out}
C {lab_pin.sym} -20 2080 0 0 {name=l244 lab=out}
C {lab_pin.sym} 20 2050 0 0 {name=l245 lab=load_p0_out}
C {lab_pin.sym} 20 2080 0 0 {name=l246 lab=vdd}
T {long and narrow for small off capacitance} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=MSP0O l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2110 0 0 {name=l247 lab=load_p0_out}
C {lab_pin.sym} 280 2080 0 0 {name=l248 lab=band_b0}
C {lab_pin.sym} 320 2050 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 320 2080 0 0 {name=l250 lab=vdd}
T {switch scaled with its load} 340 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=MHP0O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=l251 lab=load_p0_out}
C {lab_pin.sym} 580 2080 0 0 {name=l252 lab=band_b0}
C {lab_pin.sym} 620 2110 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 620 2080 0 0 {name=l254 lab=vss}
T {keeps the off load depleted} 640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=MCN1O l=0.8u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l255 lab=load_n1_out}
C {lab_pin.sym} 880 1820 0 0 {name=l256 lab=out}
C {lab_pin.sym} 920 1850 0 0 {name=l257 lab=load_n1_out}
C {lab_pin.sym} 920 1820 0 0 {name=l258 lab=vss}
T {long and narrow for small off capacitance} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=MSN1O l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l259 lab=load_n1_out}
C {lab_pin.sym} 1180 1820 0 0 {name=l260 lab=band1}
C {lab_pin.sym} 1220 1850 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1220 1820 0 0 {name=l262 lab=vss}
T {switch scaled with its load} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1820 0 0 {name=MHN1O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1850 0 0 {name=l263 lab=load_n1_out}
C {lab_pin.sym} 1480 1820 0 0 {name=l264 lab=band1}
C {lab_pin.sym} 1520 1790 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1520 1820 0 0 {name=l266 lab=vdd}
T {keeps the off load depleted} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MCP1O l=0.8u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2110 0 0 {name=l267 lab=load_p1_out}
C {lab_pin.sym} 880 2080 0 0 {name=l268 lab=out}
C {lab_pin.sym} 920 2050 0 0 {name=l269 lab=load_p1_out}
C {lab_pin.sym} 920 2080 0 0 {name=l270 lab=vdd}
T {long and narrow for small off capacitance} 940 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MSP1O l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 0 {name=l271 lab=load_p1_out}
C {lab_pin.sym} 1180 2080 0 0 {name=l272 lab=band_b1}
C {lab_pin.sym} 1220 2050 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1220 2080 0 0 {name=l274 lab=vdd}
T {switch scaled with its load} 1240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MHP1O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l275 lab=load_p1_out}
C {lab_pin.sym} 1480 2080 0 0 {name=l276 lab=band_b1}
C {lab_pin.sym} 1520 2110 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1520 2080 0 0 {name=l278 lab=vss}
T {keeps the off load depleted} 1540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=MCN2O l=0.8u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l279 lab=load_n2_out}
C {lab_pin.sym} 1780 1820 0 0 {name=l280 lab=out}
C {lab_pin.sym} 1820 1850 0 0 {name=l281 lab=load_n2_out}
C {lab_pin.sym} 1820 1820 0 0 {name=l282 lab=vss}
T {long and narrow for small off capacitance} 1840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MSN2O l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l283 lab=load_n2_out}
C {lab_pin.sym} 2080 1820 0 0 {name=l284 lab=band2}
C {lab_pin.sym} 2120 1850 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 2120 1820 0 0 {name=l286 lab=vss}
T {switch scaled with its load} 2140 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=MHN2O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1850 0 0 {name=l287 lab=load_n2_out}
C {lab_pin.sym} 2380 1820 0 0 {name=l288 lab=band2}
C {lab_pin.sym} 2420 1790 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 2420 1820 0 0 {name=l290 lab=vdd}
T {keeps the off load depleted} 2440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2080 0 0 {name=MCP2O l=0.8u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 0 {name=l291 lab=load_p2_out}
C {lab_pin.sym} 1780 2080 0 0 {name=l292 lab=out}
C {lab_pin.sym} 1820 2050 0 0 {name=l293 lab=load_p2_out}
C {lab_pin.sym} 1820 2080 0 0 {name=l294 lab=vdd}
T {long and narrow for small off capacitance} 1840 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2080 0 0 {name=MSP2O l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 0 {name=l295 lab=load_p2_out}
C {lab_pin.sym} 2080 2080 0 0 {name=l296 lab=band_b2}
C {lab_pin.sym} 2120 2050 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 2120 2080 0 0 {name=l298 lab=vdd}
T {switch scaled with its load} 2140 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2080 0 0 {name=MHP2O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2050 0 0 {name=l299 lab=load_p2_out}
C {lab_pin.sym} 2380 2080 0 0 {name=l300 lab=band_b2}
C {lab_pin.sym} 2420 2110 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2420 2080 0 0 {name=l302 lab=vss}
T {keeps the off load depleted} 2440 2120 0 0 0.2 0.2 {}
