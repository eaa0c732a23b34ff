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

xline_bias vctrl vcn vcp en vdd 0 line_bias
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 vcn vcp band2 band1 band0 vdd 0 delay_line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* taps 0 to 7 carry the dummy combiner input of taps 8 to 17 in place of the combiners
xload_n0 load0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p0 load0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n1 load1 tap1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p1 load1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n2 load2 tap2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p2 load2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n3 load3 tap3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p3 load3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n4 load4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p4 load4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n5 load5 tap5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p5 load5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n6 load6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p6 load6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_n7 load7 tap7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_p7 load7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwire_load0 load0 0 cparasitic C=2f
xwire_load1 load1 0 cparasitic C=2f
xwire_load2 load2 0 cparasitic C=2f
xwire_load3 load3 0 cparasitic C=2f
xwire_load4 load4 0 cparasitic C=2f
xwire_load5 load5 0 cparasitic C=2f
xwire_load6 load6 0 cparasitic C=2f
xwire_load7 load7 0 cparasitic C=2f

* The first rising edge leaves at 100 ps and reaches tap 16 inside the second period, so two periods hold it.
.option method=trap
.tran 50p {2*tref}
.meas tran line_delay trig v(tap_b0) val={vdd/2} fall=1 targ v(tap_b16) val={vdd/2} fall=1
.meas tran input_delay trig v(ref) val={vdd/2} rise=1 targ v(tap_b0) val={vdd/2} fall=1
