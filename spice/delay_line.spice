.subckt delay_line ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd vss

* band complements
xband_b2 band_b2 band2 vdd vss sg13g2_inv_1
xband_b1 band_b1 band1 vdd vss sg13g2_inv_1
xband_b0 band_b0 band0 vdd vss sg13g2_inv_1

* The line is folded in two rows so that taps 0, 11, 15, 16 and 17 lie together beside the PFD and
* the lock sampler.

* input buffer and front cell
xinput_a ref_b ref vdd vss sg13g2_inv_1
xinput_b front_in ref_b vdd vss sg13g2_inv_1
xcell_front front_in front tap_b_front vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell

* cells
xcell0 front tap0 tap_b0 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell1 tap0 tap1 tap_b1 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell2 tap1 tap2 tap_b2 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell3 tap2 tap3 tap_b3 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell4 tap3 tap4 tap_b4 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell5 tap4 tap5 tap_b5 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell6 tap5 tap6 tap_b6 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell7 tap6 tap7 tap_b7 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell8 tap7 tap8 tap_b8 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell9 tap8 tap9 tap_b9 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell10 tap9 tap10 tap_b10 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell11 tap10 tap11 tap_b11 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell12 tap11 tap12 tap_b12 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell13 tap12 tap13 tap_b13 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell14 tap13 tap14 tap_b14 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell15 tap14 tap15 tap_b15 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell16 tap15 tap16 tap_b16 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell
xcell17 tap16 tap17 tap_b17 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell

* dummy cell loading tap 17 as the next cell loads every other tap
xcell_dummy tap17 dummy_out dummy_tap_b vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss delay_cell

* dummy combiner inputs on the front cell and taps 8 to 17
xdummy_n_front dummy_input_front front vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p_front dummy_input_front front vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n_front dummy_buffered_front dummy_input_front vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p_front dummy_buffered_front dummy_input_front vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n8 dummy_input8 tap8 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p8 dummy_input8 tap8 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n8 sense8 dummy_input8 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p8 sense8 dummy_input8 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n9 dummy_input9 tap9 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p9 dummy_input9 tap9 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n9 dummy_buffered9 dummy_input9 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p9 dummy_buffered9 dummy_input9 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n10 dummy_input10 tap10 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p10 dummy_input10 tap10 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n10 dummy_buffered10 dummy_input10 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p10 dummy_buffered10 dummy_input10 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n11 dummy_input11 tap11 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p11 dummy_input11 tap11 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n11 dummy_buffered11 dummy_input11 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p11 dummy_buffered11 dummy_input11 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n12 dummy_input12 tap12 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p12 dummy_input12 tap12 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n12 dummy_buffered12 dummy_input12 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p12 dummy_buffered12 dummy_input12 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n13 dummy_input13 tap13 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p13 dummy_input13 tap13 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n13 dummy_buffered13 dummy_input13 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p13 dummy_buffered13 dummy_input13 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n14 dummy_input14 tap14 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p14 dummy_input14 tap14 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n14 dummy_buffered14 dummy_input14 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p14 dummy_buffered14 dummy_input14 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n15 dummy_input15 tap15 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p15 dummy_input15 tap15 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n15 dummy_buffered15 dummy_input15 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p15 dummy_buffered15 dummy_input15 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n16 dummy_input16 tap16 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p16 dummy_input16 tap16 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n16 sense16 dummy_input16 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p16 sense16 dummy_input16 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xdummy_n17 dummy_input17 tap17 vss vss sg13_lv_nmos w=0.75u l=0.16u
xdummy_p17 dummy_input17 tap17 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n17 dummy_buffered17 dummy_input17 vss vss sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p17 dummy_buffered17 dummy_input17 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
.ends delay_line
