* The long inverter chain defeats gmin stepping, and a failed operating point drops the .ic lines,
* so the operating point starts from the levels that a low reference gives.
.nodeset v(xdut.xline.ref_b)={vdd} v(xdut.xline.front_in)=0 v(xdut.xline.front)=0 v(xdut.xline.xcell_front_mid)={vdd}
.nodeset v(xdut.tap0)=0 v(xdut.tap1)=0 v(xdut.tap2)=0 v(xdut.tap3)=0 v(xdut.tap4)=0 v(xdut.tap5)=0 v(xdut.tap6)=0 v(xdut.tap7)=0
.nodeset v(xdut.xline.tap8)=0 v(xdut.xline.tap9)=0 v(xdut.xline.tap10)=0 v(xdut.xline.tap11)=0 v(xdut.xline.tap12)=0
.nodeset v(xdut.xline.tap13)=0 v(xdut.xline.tap14)=0 v(xdut.xline.tap15)=0 v(xdut.xline.tap16)=0 v(xdut.xline.tap17)=0
.nodeset v(xdut.xline.xcell0_mid)={vdd} v(xdut.xline.xcell1_mid)={vdd} v(xdut.xline.xcell2_mid)={vdd} v(xdut.xline.xcell3_mid)={vdd}
.nodeset v(xdut.xline.xcell4_mid)={vdd} v(xdut.xline.xcell5_mid)={vdd} v(xdut.xline.xcell6_mid)={vdd} v(xdut.xline.xcell7_mid)={vdd}
.nodeset v(xdut.xline.xcell8_mid)={vdd} v(xdut.xline.xcell9_mid)={vdd} v(xdut.xline.xcell10_mid)={vdd} v(xdut.xline.xcell11_mid)={vdd}
.nodeset v(xdut.xline.xcell12_mid)={vdd} v(xdut.xline.xcell13_mid)={vdd} v(xdut.xline.xcell14_mid)={vdd} v(xdut.xline.xcell15_mid)={vdd}
.nodeset v(xdut.xline.xcell16_mid)={vdd} v(xdut.xline.xcell17_mid)={vdd} v(xdut.xline.xcell_dummy_mid)={vdd}
