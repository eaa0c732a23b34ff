* line delay at one band and control voltage, for the loop's preset
.param tref={1/fref} edge=80p

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsource source 0 pulse(0 {vdd} 100p {edge} {edge} {duty*tref-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4
ven en 0 {vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vcontrol vctrl 0 {vcontrol}

xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
* the duty corrector at its middle code, as the macro holds it in the loop bench
vduty6 duty6 0 {vdd}
vduty5 duty5 0 0
vduty4 duty4 0 0
vduty3 duty3 0 0
vduty2 duty2 0 0
vduty1 duty1 0 0
vduty0 duty0 0 0
xduty ref ref_line duty6 duty5 duty4 duty3 duty2 duty1 duty0 vcn vcp vdd 0 duty_corrector
xwire_ref_line ref_line 0 cparasitic C=5f
xline ref_line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd 0 delay_line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* the macro's loads on ref, tap 0 and tap 16, so that the input delay is the one the loop sees
vhold hold 0 {vdd}
xpfd tap_b0 tap_b16 hold up upb dn dnb vdd 0 pfd
xsampler tap_b0 tap_b11 tap_b15 tap_b17 s11 s15 s17 vdd 0 lock_sampler
xmonitor ref ref_ok ref_fast vdd 0 ref_monitor
xwire_ref ref 0 cparasitic C=5f

* taps 0 to 7 carry the dummy combiner input of taps 8 to 17 in place of the combiners
xload_n0 load0 tap0 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p0 load0 tap0 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n0 load_buffered0 load0 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p0 load_buffered0 load0 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n1 load1 tap1 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p1 load1 tap1 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n1 load_buffered1 load1 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p1 load_buffered1 load1 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n2 load2 tap2 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p2 load2 tap2 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n2 load_buffered2 load2 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p2 load_buffered2 load2 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n3 load3 tap3 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p3 load3 tap3 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n3 load_buffered3 load3 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p3 load_buffered3 load3 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n4 load4 tap4 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p4 load4 tap4 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n4 load_buffered4 load4 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p4 load_buffered4 load4 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n5 load5 tap5 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p5 load5 tap5 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n5 load_buffered5 load5 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p5 load_buffered5 load5 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n6 load6 tap6 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p6 load6 tap6 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n6 load_buffered6 load6 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p6 load_buffered6 load6 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xload_n7 load7 tap7 0 0 sg13_lv_nmos w=0.75u l=0.16u
xload_p7 load7 tap7 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xload_buffer_n7 load_buffered7 load7 0 0 sg13_lv_nmos w=2.25u l=0.13u
xload_buffer_p7 load_buffered7 load7 vdd vdd sg13_lv_pmos w=6.75u l=0.13u
xwire_load0 load0 0 cparasitic C=2f
xwire_load1 load1 0 cparasitic C=2f
xwire_load2 load2 0 cparasitic C=2f
xwire_load3 load3 0 cparasitic C=2f
xwire_load4 load4 0 cparasitic C=2f
xwire_load5 load5 0 cparasitic C=2f
xwire_load6 load6 0 cparasitic C=2f
xwire_load7 load7 0 cparasitic C=2f

* The long inverter chain defeats gmin stepping, so the operating point starts from the levels
* that a low reference gives.
.nodeset v(xline.ref_b)={vdd} v(xline.front_in)=0 v(xline.front)=0 v(xline.xcell_front_mid)={vdd}
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.nodeset v(xline.tap8)=0 v(xline.tap9)=0 v(xline.tap10)=0 v(xline.tap11)=0 v(xline.tap12)=0
.nodeset v(xline.tap13)=0 v(xline.tap14)=0 v(xline.tap15)=0 v(xline.tap16)=0 v(xline.tap17)=0
.nodeset v(xline.xcell0_mid)={vdd} v(xline.xcell1_mid)={vdd} v(xline.xcell2_mid)={vdd} v(xline.xcell3_mid)={vdd} v(xline.xcell4_mid)={vdd}
.nodeset v(xline.xcell5_mid)={vdd} v(xline.xcell6_mid)={vdd} v(xline.xcell7_mid)={vdd} v(xline.xcell8_mid)={vdd} v(xline.xcell9_mid)={vdd}
.nodeset v(xline.xcell10_mid)={vdd} v(xline.xcell11_mid)={vdd} v(xline.xcell12_mid)={vdd} v(xline.xcell13_mid)={vdd} v(xline.xcell14_mid)={vdd}
.nodeset v(xline.xcell15_mid)={vdd} v(xline.xcell16_mid)={vdd} v(xline.xcell17_mid)={vdd} v(xline.xcell_dummy_mid)={vdd}

* The first rising edge leaves at 100 ps and reaches tap 16 inside the second period, so two periods hold it.
* The input delay is taken on the second edge, which follows a falling one as every edge of a running loop does.
* The run stops once tap_b0 and tap_b16 are both low after the second reference edge, so after both measured
* edges. The time condition goes last, because a stop whose first condition is on time makes ngspice set a
* breakpoint there, which would move the time steps. The deck keeps the default solver, because KLU moved a
* line delay at fast by 1.2 ps, and the preset and start secants carry that into every transistor figure.
.option method=trap
.csparam vhalf={vdd/2}
.csparam stop={2*tref}
.csparam second={100p+tref}
.control
stop when v(tap_b0) < $&vhalf when v(tap_b16) < $&vhalf when time > $&second
tran 50p $&stop
meas tran line_delay trig v(tap_b0) val=$&vhalf fall=1 targ v(tap_b16) val=$&vhalf fall=1
meas tran input_delay trig v(source) val=$&vhalf rise=2 targ v(tap_b0) val=$&vhalf fall=2
.endc
