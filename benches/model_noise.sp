* current noise at the switching nodes of a line cell, a combiner and a clock buffer, over their bias points

* supplies and controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vcontrol vctrl 0 {vcontrol}
xband_b2 band_b2 band2 vdd 0 sg13g2_inv_1
xband_b1 band_b1 band1 vdd 0 sg13g2_inv_1
xband_b0 band_b0 band0 vdd 0 sg13g2_inv_1

* line cell at the lock point, loaded as in the line
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f
vdrive_cell drive_cell 0 0
xcell drive_cell noise_cell cell_tap_b vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xnext noise_cell next_out next_tap_b vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xdummy_n dummy_input noise_cell 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p dummy_input noise_cell vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n dummy_buffered dummy_input 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p dummy_buffered dummy_input vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input dummy_input 0 cparasitic C=2f
iinject_cell 0 noise_cell dc 0 ac 1

* combiner, one input moving, into its buffer
vdrive_combiner drive_combiner 0 0
xcombiner drive_combiner 0 0 0 noise_combiner sense vdd 0 xor_combiner
* the edge arbiter's input on the complement node
xsense_n 0 sense 0 0 sg13_lv_nmos w=4u l=0.13u
xsense_p vdd sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwire_sense sense 0 cparasitic C=5f
xcombiner_buffer noise_combiner combiner_i combiner_ib vdd 0 clock_buffer
xwire_combiner noise_combiner 0 cparasitic C=10f
xwire_combiner_i combiner_i 0 cparasitic C=20f
xwire_combiner_ib combiner_ib 0 cparasitic C=20f
iinject_combiner 0 noise_combiner dc 0 ac 1

* buffer into one flip-flop clock pin on each output
vdrive_buffer drive_buffer 0 0
xbuffer drive_buffer noise_buffer buffer_ib vdd 0 clock_buffer
xload_i load_i_q load_i_qb noise_buffer vdd vdd vdd 0 sg13g2_dfrbp_1
xload_ib load_ib_q load_ib_qb buffer_ib vdd vdd vdd 0 sg13g2_dfrbp_1
xwire_buffer noise_buffer 0 cparasitic C=20f
xwire_buffer_ib buffer_ib 0 cparasitic C=20f
iinject_buffer 0 noise_buffer dc 0 ac 1

* Plain Newton iteration fails at every operating point here, so each goes straight to gmin stepping.
* The noise analysis keeps its operating point, which gives each bias point's node voltage without
* an operating point of its own. The deck keeps the default solver, because KLU breaks .noise.
.option noopiter keepopinfo
