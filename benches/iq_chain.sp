* cell delay of one rising reference edge through a short stretch of line cells, for the lock point
.param edge=80p

* supplies
vline vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference edge through a two-stage driver
vsource source 0 pwl(0 0 200p 0 {200p+edge} {vdd})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* controls
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vcontrol vctrl 0 {vdd}

* front cell and three line cells, each tap loaded as in the line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f
xband_b2 band_b2 band2 vdd 0 sg13g2_inv_1
xband_b1 band_b1 band1 vdd 0 sg13g2_inv_1
xband_b0 band_b0 band0 vdd 0 sg13g2_inv_1
xfront ref chain0 chain_b0 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xcell1 chain0 chain1 chain_b1 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xcell2 chain1 chain2 chain_b2 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xcell3 chain2 chain3 chain_b3 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xdummy_n0 dummy_input0 chain0 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p0 dummy_input0 chain0 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n0 dummy_buffered0 dummy_input0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p0 dummy_buffered0 dummy_input0 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input0 dummy_input0 0 cparasitic C=2f
xdummy_n1 dummy_input1 chain1 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p1 dummy_input1 chain1 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n1 dummy_buffered1 dummy_input1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p1 dummy_buffered1 dummy_input1 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input1 dummy_input1 0 cparasitic C=2f
xdummy_n2 dummy_input2 chain2 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p2 dummy_input2 chain2 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n2 dummy_buffered2 dummy_input2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p2 dummy_buffered2 dummy_input2 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input2 dummy_input2 0 cparasitic C=2f
xdummy_n3 dummy_input3 chain3 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p3 dummy_input3 chain3 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n3 dummy_buffered3 dummy_input3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p3 dummy_buffered3 dummy_input3 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input3 dummy_input3 0 cparasitic C=2f

.option method=trap

* The chain defeats gmin stepping, so the operating point starts from the levels that a low reference gives.
.nodeset v(chain0)=0 v(xfront.mid)={vdd} v(chain_b0)={vdd}
.nodeset v(chain1)=0 v(xcell1.mid)={vdd} v(chain_b1)={vdd} v(chain2)=0 v(xcell2.mid)={vdd} v(chain_b2)={vdd} v(chain3)=0 v(xcell3.mid)={vdd} v(chain_b3)={vdd}
