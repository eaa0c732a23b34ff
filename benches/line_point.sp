* line delay at one band and control voltage, for the loop's preset
.param tref={1/fref} edge=80p

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsource source 0 pulse(0 {vdd} {tref/4} {edge} {edge} {duty*tref-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4
ven en 0 {vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vcontrol vctrl 0 {vcontrol}

xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd 0 delay_line
xcombiner_i tap0 tap2 tap4 tap6 combined_i sense_i vdd 0 xor_combiner
xcombiner_q tap1 tap3 tap5 tap7 combined_q sense_q vdd 0 xor_combiner
* the edge arbiter's input on each complement node
xsense_i_n 0 sense_i 0 0 sg13_lv_nmos w=4u l=0.13u
xsense_i_p vdd sense_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwire_sense_i sense_i 0 cparasitic C=5f
xsense_q_n 0 sense_q 0 0 sg13_lv_nmos w=4u l=0.13u
xsense_q_p vdd sense_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwire_sense_q sense_q 0 cparasitic C=5f
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f
xwire_ipump ipump 0 cparasitic C=5f
xwire_i combined_i 0 cparasitic C=10f
xwire_q combined_q 0 cparasitic C=10f

.option method=trap
.tran 50p {4*tref}
.meas tran line_delay trig v(tap_b0) val={vdd/2} fall=2 targ v(tap_b16) val={vdd/2} fall=2
