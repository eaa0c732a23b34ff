* rivulet-quad delay line, every band at both window trip points
.include spice/delay_line.spice

.param tref=6.6667n edge=80p
* The search window's nominal thresholds stand in for the window comparator's measured trip points.
.param vl_fraction=0.42 vh_fraction=0.72
.csparam vhalf={vdd/2}
.csparam vlow={vl_fraction*vdd}
.csparam vhigh={vh_fraction*vdd}
.csparam vsupply={vdd}

* supplies
vline vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a two-stage driver
vsource source 0 pulse(0 {vdd} 0.2n {edge} {edge} {tref/2-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* controls
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vcontrol vctrl 0 {vl_fraction*vdd}

xline_bias vctrl vcn vcp en vdd 0 line_bias
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 vcn vcp band2 band1 band0 vdd 0 delay_line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* combiner input inverters on taps 0 to 7
xcombiner_n0 combiner_input0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p0 combiner_input0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input0 combiner_input0 0 cparasitic C=2f
xcombiner_n1 combiner_input1 tap1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p1 combiner_input1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input1 combiner_input1 0 cparasitic C=2f
xcombiner_n2 combiner_input2 tap2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p2 combiner_input2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input2 combiner_input2 0 cparasitic C=2f
xcombiner_n3 combiner_input3 tap3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p3 combiner_input3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input3 combiner_input3 0 cparasitic C=2f
xcombiner_n4 combiner_input4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p4 combiner_input4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input4 combiner_input4 0 cparasitic C=2f
xcombiner_n5 combiner_input5 tap5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p5 combiner_input5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input5 combiner_input5 0 cparasitic C=2f
xcombiner_n6 combiner_input6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p6 combiner_input6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input6 combiner_input6 0 cparasitic C=2f
xcombiner_n7 combiner_input7 tap7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcombiner_p7 combiner_input7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_combiner_input7 combiner_input7 0 cparasitic C=2f

.option method=trap

* The long inverter chain defeats gmin stepping, so the operating point starts from the levels
* that a low reference gives.
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.nodeset v(xline.tap8)=0 v(xline.tap9)=0 v(xline.tap10)=0 v(xline.tap11)=0 v(xline.tap12)=0
.nodeset v(xline.tap13)=0 v(xline.tap14)=0 v(xline.tap15)=0 v(xline.tap16)=0 v(xline.tap17)=0
.nodeset v(xline.xcell0.mid)={vdd} v(xline.xcell1.mid)={vdd} v(xline.xcell2.mid)={vdd} v(xline.xcell3.mid)={vdd} v(xline.xcell4.mid)={vdd}
.nodeset v(xline.xcell5.mid)={vdd} v(xline.xcell6.mid)={vdd} v(xline.xcell7.mid)={vdd} v(xline.xcell8.mid)={vdd} v(xline.xcell9.mid)={vdd}
.nodeset v(xline.xcell10.mid)={vdd} v(xline.xcell11.mid)={vdd} v(xline.xcell12.mid)={vdd} v(xline.xcell13.mid)={vdd} v(xline.xcell14.mid)={vdd}
.nodeset v(xline.xcell15.mid)={vdd} v(xline.xcell16.mid)={vdd} v(xline.xcell17.mid)={vdd} v(xline.xcell_dummy.mid)={vdd}

* Only the first reference edges are measured. Each run stops once the first falling edge has
* passed tap 16, allowing 0.5 ns plus 80 ps a band for a cell at the slow corner.
.control
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap_b0) v(tap_b16)
setplot const
let band = 0
while band < 8
  alter vband2 dc = $&vsupply * floor(band / 4)
  alter vband1 dc = $&vsupply * (floor(band / 2) - 2 * floor(band / 4))
  alter vband0 dc = $&vsupply * (band - 2 * floor(band / 2))
  let trip = 0
  while trip < 2
    let control = $&vlow + trip * ($&vhigh - $&vlow)
    alter vcontrol dc = $&control
    let stop = 6e-9 + 17 * (0.5e-9 + 0.08e-9 * band)
    tran 25p $&stop
    meas tran line_delay trig v(tap_b0) val=$&vhalf rise=1 targ v(tap_b16) val=$&vhalf rise=1
    meas tran rise0 when v(tap0)=$&vhalf rise=1
    meas tran rise1 when v(tap1)=$&vhalf rise=1
    meas tran rise2 when v(tap2)=$&vhalf rise=1
    meas tran rise3 when v(tap3)=$&vhalf rise=1
    meas tran rise4 when v(tap4)=$&vhalf rise=1
    meas tran rise5 when v(tap5)=$&vhalf rise=1
    meas tran rise6 when v(tap6)=$&vhalf rise=1
    meas tran rise7 when v(tap7)=$&vhalf rise=1
    meas tran fall0 when v(tap0)=$&vhalf fall=1
    meas tran fall1 when v(tap1)=$&vhalf fall=1
    meas tran fall2 when v(tap2)=$&vhalf fall=1
    meas tran fall3 when v(tap3)=$&vhalf fall=1
    meas tran fall4 when v(tap4)=$&vhalf fall=1
    meas tran fall5 when v(tap5)=$&vhalf fall=1
    meas tran fall6 when v(tap6)=$&vhalf fall=1
    meas tran fall7 when v(tap7)=$&vhalf fall=1
    echo "$&band $&trip $&control $&line_delay $&rise0 $&rise1 $&rise2 $&rise3 $&rise4 $&rise5 $&rise6 $&rise7 $&fall0 $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7" >> line_edges.txt
    setplot const
    destroy all
    let trip = trip + 1
  end
  let band = band + 1
end
.endc

.end
