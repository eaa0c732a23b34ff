* rivulet-quad delay line range, band 0 at the upper trip point and band 7 at the lower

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

* controls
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

* balance code of line_bias, 32 at the nominal
.param balance=32
vbalance5 balance5 0 {vdd*(floor(balance/32))}
vbalance4 balance4 0 {vdd*(floor(balance/16)-2*floor(balance/32))}
vbalance3 balance3 0 {vdd*(floor(balance/8)-2*floor(balance/16))}
vbalance2 balance2 0 {vdd*(floor(balance/4)-2*floor(balance/8))}
vbalance1 balance1 0 {vdd*(floor(balance/2)-2*floor(balance/4))}
vbalance0 balance0 0 {vdd*(floor(balance/1)-2*floor(balance/2))}

* line bias into the pump's input diode
xline_bias vctrl vcn vcp balance5 balance4 balance3 balance2 balance1 balance0 ipump en vdd 0 line_bias
vpump_current vdd pump_supply 0
xpump_diode ipump ipump pump_supply pump_supply sg13_lv_pmos w=4u l=2u m=40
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
* At ss, 1.14 V and -40 C the operating point of band 7 failed every gmin and source step without a
* path to ground on each node, so each node gets one of 10 Gohm.
.option rshunt=1e10

* The long inverter chain defeats gmin stepping, so the operating point starts from the levels
* that a low reference gives.
.nodeset v(ref)=0 v(xline.ref_b)={vdd} v(xline.front_in)=0 v(xline.front)=0 v(xline.xcell_front_mid)={vdd}
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.nodeset v(xline.tap8)=0 v(xline.tap9)=0 v(xline.tap10)=0 v(xline.tap11)=0 v(xline.tap12)=0
.nodeset v(xline.tap13)=0 v(xline.tap14)=0 v(xline.tap15)=0 v(xline.tap16)=0 v(xline.tap17)=0
.nodeset v(xline.xcell0_mid)={vdd} v(xline.xcell1_mid)={vdd} v(xline.xcell2_mid)={vdd} v(xline.xcell3_mid)={vdd} v(xline.xcell4_mid)={vdd}
.nodeset v(xline.xcell5_mid)={vdd} v(xline.xcell6_mid)={vdd} v(xline.xcell7_mid)={vdd} v(xline.xcell8_mid)={vdd} v(xline.xcell9_mid)={vdd}
.nodeset v(xline.xcell10_mid)={vdd} v(xline.xcell11_mid)={vdd} v(xline.xcell12_mid)={vdd} v(xline.xcell13_mid)={vdd} v(xline.xcell14_mid)={vdd}
.nodeset v(xline.xcell15_mid)={vdd} v(xline.xcell16_mid)={vdd} v(xline.xcell17_mid)={vdd} v(xline.xcell_dummy_mid)={vdd}

.control
save v(vctrl) v(vc_hi) v(vc_lo) v(ref) v(tap0) v(xline.tap8)

* trip points coming down from vdd
setplot const
let trip_high_v = 0
let trip_low_v = 0
let fastest_ps = 0
let slowest_ps = 0
dc vcontrol $&vsupply 0.35 -4m
meas dc vc_hi_fall find v(vctrl) when v(vc_hi)=$&vhalf fall=1
meas dc vc_lo_rise find v(vctrl) when v(vc_lo)=$&vhalf rise=1
let trip_high_v = vc_hi_fall
let trip_low_v = vc_lo_rise
if trip_low_v <= 0 or trip_high_v <= trip_low_v
  echo "cover bench: no trip point of vc_hi falling and vc_lo rising in the sweep"
  quit 1
end
print trip_high_v trip_low_v
setplot const
destroy all

* vctrl sits on the comparator's trip points in the transients, where its operating point has no
* single solution, so wide moves its thresholds away.
alter vwide dc = $&vsupply

* fastest band at the upper trip point
alter vcontrol dc = $&trip_high_v
stop when time > 0.5n when v(xline.tap8) > $&vhalf
tran 40p 20n
meas tran rise0 when v(tap0)=$&vhalf rise=1
meas tran rise8 when v(xline.tap8)=$&vhalf rise=1
let fastest_ps = (rise8 - rise0) / 8 * 1e12
setplot const
destroy all

* slowest band at the lower trip point
alter vband2 dc = $&vsupply
alter vband1 dc = $&vsupply
alter vband0 dc = $&vsupply
alter vcontrol dc = $&trip_low_v
stop when time > 0.5n when v(xline.tap8) > $&vhalf
tran 40p 20n
meas tran rise0 when v(tap0)=$&vhalf rise=1
meas tran rise8 when v(xline.tap8)=$&vhalf rise=1
let slowest_ps = (rise8 - rise0) / 8 * 1e12
setplot const
print fastest_ps slowest_ps
.endc

.end
