* delay of one rising reference edge through the line, for the search of the lock point
.param tref={1/fref} edge=80p

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsource source 0 pwl(0 0 200p 0 {200p+edge} {vdd})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vcontrol vctrl 0 {vdd}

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

.option method=trap noopiter
