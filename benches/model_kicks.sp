* impulse sensitivity of a line tap, a combiner output and a clock output, from small charge kicks
.param tref={1/fref} edge=80p

* supplies and controls
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
ven en 0 {vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vcontrol vctrl 0 {vcontrol}
xband_b2 band_b2 band2 vdd 0 sg13g2_inv_1
xband_b1 band_b1 band1 vdd 0 sg13g2_inv_1
xband_b0 band_b0 band0 vdd 0 sg13g2_inv_1
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* reference through a two-stage driver
vsource source 0 pulse(0 {vdd} 200p {edge} {edge} {tref/2-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* Each kicked path has a quiet twin, and both share the time steps, so the difference of their
* edges carries no error of the integration.
.subckt cell_path ref tap out vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss
xdriver ref_b ref vdd vss sg13g2_inv_1
xdriver_tap tap0 ref_b vdd vss sg13g2_inv_1
xcell1 tap0 tap1 tap_b1 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell2 tap1 tap tap_b2 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell3 tap out tap_b3 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell4 out tap4 tap_b4 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xdummy_n1 dummy_input1 tap1 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p1 dummy_input1 tap1 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n1 dummy_buffered1 dummy_input1 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p1 dummy_buffered1 dummy_input1 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n2 dummy_input2 tap vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p2 dummy_input2 tap vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n2 dummy_buffered2 dummy_input2 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p2 dummy_buffered2 dummy_input2 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n3 dummy_input3 out vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p3 dummy_input3 out vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n3 dummy_buffered3 dummy_input3 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p3 dummy_buffered3 dummy_input3 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_tap0 tap0 vss cparasitic C=3f
xwire_dummy_input1 dummy_input1 vss cparasitic C=2f
xwire_dummy_input2 dummy_input2 vss cparasitic C=2f
xwire_dummy_input3 dummy_input3 vss cparasitic C=2f
.ends cell_path

.subckt combiner_path ref y i vdd vss
xdriver ref_b ref vdd vss sg13g2_inv_1
xdriver_tap tap ref_b vdd vss sg13g2_inv_1
xcombiner tap vss vss vss y sense vdd vss xor_combiner
* the edge arbiter's input on the complement node
xsense_n vss sense vss vss sg13_lv_nmos w=4u l=0.13u
xsense_p vdd sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwire_sense sense vss cparasitic C=5f
xbuffer y i ib vdd vss clock_buffer
xload_i load_i_q load_i_qb i vdd vdd vdd vss sg13g2_dfrbp_1
xload_ib load_ib_q load_ib_qb ib vdd vdd vdd vss sg13g2_dfrbp_1
xwire_tap tap vss cparasitic C=3f
xwire_y y vss cparasitic C=10f
xwire_i i vss cparasitic C=20f
xwire_ib ib vss cparasitic C=20f
.ends combiner_path

xcell_quiet ref quiet_cell_tap quiet_cell_out vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 cell_path
xcell_kicked ref kick_cell kicked_cell_out vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 cell_path
xcombiner_quiet ref quiet_combiner_y quiet_combiner_out vdd 0 combiner_path
xcombiner_kicked ref kick_combiner kick_buffer vdd 0 combiner_path

.option method=trap
