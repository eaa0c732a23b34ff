* The long inverter chain defeats gmin stepping, and a failed operating point drops the .ic lines,
* so the operating point starts from the levels that a low reference gives.
.nodeset v(xdut.xline.ref_b)={vdd} v(xdut.xline.front_in)=0 v(xdut.xline.front)=0 v(xdut.xline.xcell_front.mid)={vdd}
.nodeset v(xdut.tap0)=0 v(xdut.tap1)=0 v(xdut.tap2)=0 v(xdut.tap3)=0 v(xdut.tap4)=0 v(xdut.tap5)=0 v(xdut.tap6)=0 v(xdut.tap7)=0
.nodeset v(xdut.xline.tap8)=0 v(xdut.xline.tap9)=0 v(xdut.xline.tap10)=0 v(xdut.xline.tap11)=0 v(xdut.xline.tap12)=0
.nodeset v(xdut.xline.tap13)=0 v(xdut.xline.tap14)=0 v(xdut.xline.tap15)=0 v(xdut.xline.tap16)=0 v(xdut.xline.tap17)=0
.nodeset v(xdut.xline.xcell0.mid)={vdd} v(xdut.xline.xcell1.mid)={vdd} v(xdut.xline.xcell2.mid)={vdd} v(xdut.xline.xcell3.mid)={vdd}
.nodeset v(xdut.xline.xcell4.mid)={vdd} v(xdut.xline.xcell5.mid)={vdd} v(xdut.xline.xcell6.mid)={vdd} v(xdut.xline.xcell7.mid)={vdd}
.nodeset v(xdut.xline.xcell8.mid)={vdd} v(xdut.xline.xcell9.mid)={vdd} v(xdut.xline.xcell10.mid)={vdd} v(xdut.xline.xcell11.mid)={vdd}
.nodeset v(xdut.xline.xcell12.mid)={vdd} v(xdut.xline.xcell13.mid)={vdd} v(xdut.xline.xcell14.mid)={vdd} v(xdut.xline.xcell15.mid)={vdd}
.nodeset v(xdut.xline.xcell16.mid)={vdd} v(xdut.xline.xcell17.mid)={vdd} v(xdut.xline.xcell_dummy.mid)={vdd}
