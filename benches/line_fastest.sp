* rivulet-quad drawn delay line, fastest band at the window comparator's upper trip point
.include spice/delay_line.spice

.param edge=80p
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* supplies
vline vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a two-stage driver
vsource source 0 pulse(0 {vdd} 0.2n {edge} {edge} 3.2533n 100n)
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* controls, band 0
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vwide wide 0 0
vcontrol vctrl 0 {vdd}

* bias and window comparator on vctrl
xbias en ibias_cp ibias_cmp vdd 0 bias
xcomparator vctrl wide ibias_cmp vc_lo vc_hi vdd 0 window_comparator
xwire_ibias_cmp ibias_cmp 0 cparasitic C=5f
xwire_vc_lo vc_lo 0 cparasitic C=5f
xwire_vc_hi vc_hi 0 cparasitic C=5f
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=2u m=5
xwire_ibias_cp ibias_cp 0 cparasitic C=5f

* line bias into the pump's input diode
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_diode ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f

xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd 0 delay_line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* combiner input inverters on taps 0 to 7
xcombiner_n0 combiner_input0 tap0 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p0 combiner_input0 tap0 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n0 combiner_buffered0 combiner_input0 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p0 combiner_buffered0 combiner_input0 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input0 combiner_input0 0 cparasitic C=2f
xcombiner_n1 combiner_input1 tap1 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p1 combiner_input1 tap1 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n1 combiner_buffered1 combiner_input1 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p1 combiner_buffered1 combiner_input1 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input1 combiner_input1 0 cparasitic C=2f
xcombiner_n2 combiner_input2 tap2 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p2 combiner_input2 tap2 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n2 combiner_buffered2 combiner_input2 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p2 combiner_buffered2 combiner_input2 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input2 combiner_input2 0 cparasitic C=2f
xcombiner_n3 combiner_input3 tap3 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p3 combiner_input3 tap3 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n3 combiner_buffered3 combiner_input3 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p3 combiner_buffered3 combiner_input3 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input3 combiner_input3 0 cparasitic C=2f
xcombiner_n4 combiner_input4 tap4 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p4 combiner_input4 tap4 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n4 combiner_buffered4 combiner_input4 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p4 combiner_buffered4 combiner_input4 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input4 combiner_input4 0 cparasitic C=2f
xcombiner_n5 combiner_input5 tap5 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p5 combiner_input5 tap5 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n5 combiner_buffered5 combiner_input5 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p5 combiner_buffered5 combiner_input5 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input5 combiner_input5 0 cparasitic C=2f
xcombiner_n6 combiner_input6 tap6 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p6 combiner_input6 tap6 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n6 combiner_buffered6 combiner_input6 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p6 combiner_buffered6 combiner_input6 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input6 combiner_input6 0 cparasitic C=2f
xcombiner_n7 combiner_input7 tap7 0 0 sg13_lv_nmos w=0.75u l=0.16u
xcombiner_p7 combiner_input7 tap7 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xcombiner_buffer_n7 combiner_buffered7 combiner_input7 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcombiner_buffer_p7 combiner_buffered7 combiner_input7 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_combiner_input7 combiner_input7 0 cparasitic C=2f

.option method=trap klu

* The nodesets name only nets that the drawn line labels, because an extracted cell's inner nets
* take other names.
.nodeset v(ref)=0 v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.nodeset v(xline.tap8)=0 v(xline.tap9)=0 v(xline.tap10)=0 v(xline.tap11)=0 v(xline.tap12)=0
.nodeset v(xline.tap13)=0 v(xline.tap14)=0 v(xline.tap15)=0 v(xline.tap16)=0 v(xline.tap17)=0

* The upper trip point comes from a dc sweep down from vdd, as in the line bench; the sweep stops
* below it because only vc_hi falling is needed.
.control
save v(vctrl) v(vc_hi) v(ref) v(tap0) v(xline.tap8)
dc vcontrol $&vsupply 0.65 -4m
meas dc trip_high find v(vctrl) when v(vc_hi)=$&vhalf fall=1
if trip_high <= 0.65
  echo "line_fastest: vc_hi does not fall in the sweep"
  quit 1
end
set control = "$&trip_high"
alter vcontrol dc = $control
destroy all

* one rising reference edge, stopped once it has passed tap 8
stop when v(xline.tap8) > $&vhalf
tran 40p 40n
meas tran rise0 when v(tap0)=$&vhalf rise=1
meas tran rise8 when v(xline.tap8)=$&vhalf rise=1
if rise8 <= rise0
  echo "line_fastest: no rising edge from tap 0 to tap 8"
  quit 1
end
let fastest = (rise8 - rise0) / 8 * 1e12
echo "trip_high_v = $control"
echo "fastest_ps = $&fastest"
.endc

.end
