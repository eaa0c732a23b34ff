.subckt rivulet_quad vdd vss ref en band2 band1 band0 trim3 trim2 trim1 trim0 balance5 balance4 balance3 balance2 balance1 balance0 duty6 duty5 duty4 duty3 duty2 duty1 duty0 hold wide i ib q qb vc_lo vc_hi s11 s15 s17 d_line d_front ref_ok ref_fast vctrl

* hold, forced while the reference is missing
xhold_inv hold_b hold vdd vss sg13g2_inv_1
xhold_gate hold_int hold_b ref_ok vdd vss sg13g2_nand2_1

* bias, duty corrector and line
xbias en ibias_cp ibias_cmp vdd vss bias
xline_bias vctrl vcn vcp balance5 balance4 balance3 balance2 balance1 balance0 ipump en vdd vss line_bias
xduty ref ref_line duty6 duty5 duty4 duty3 duty2 duty1 duty0 vcn vcp vdd vss duty_corrector
xline ref_line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd vss delay_line

* combiners and buffers
xcombiner_i tap0 tap2 tap4 tap6 combined_i sense_i vdd vss xor_combiner
xcombiner_q tap1 tap3 tap5 tap7 combined_q sense_q vdd vss xor_combiner
xbuffer_i combined_i i ib vdd vss clock_buffer
xbuffer_q combined_q q qb vdd vss clock_buffer

* edge arbiters, with Q's complement node loaded as I's
xedge sense_i sense8 sense16 d_line d_front vdd vss edge_sampler
xsense_q_n vss sense_q vss vss sg13_lv_nmos w=4u l=0.13u
xsense_q_p vdd sense_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* loop
xpfd tap_b0 tap_b16 hold_int up upb dn dnb vdd vss pfd
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold_int ipump vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter

* monitors
xcomparator vctrl wide ibias_cmp vc_lo vc_hi vdd vss window_comparator
xsampler tap_b0 tap_b11 tap_b15 tap_b17 s11 s15 s17 vdd vss lock_sampler
xmonitor ref ref_ok ref_fast vdd vss ref_monitor

* estimated wire loads, those on pfd, lock_sampler, edge_sampler and ref_monitor outputs sit in the blocks
xwire_vctrl vctrl vss cparasitic C=30f
xwire_combined_i combined_i vss cparasitic C=10f
xwire_combined_q combined_q vss cparasitic C=10f
xwire_i i vss cparasitic C=20f
xwire_ib ib vss cparasitic C=20f
xwire_q q vss cparasitic C=20f
xwire_qb qb vss cparasitic C=20f
xwire_vcn vcn vss cparasitic C=5f
xwire_vcp vcp vss cparasitic C=5f
xwire_ipump ipump vss cparasitic C=5f
xwire_hold hold_int vss cparasitic C=5f
xwire_ibias_cp ibias_cp vss cparasitic C=5f
xwire_ibias_cmp ibias_cmp vss cparasitic C=5f
xwire_vc_lo vc_lo vss cparasitic C=5f
xwire_vc_hi vc_hi vss cparasitic C=5f
xwire_ref ref vss cparasitic C=5f
xwire_ref_line ref_line vss cparasitic C=5f
xwire_sense_i sense_i vss cparasitic C=5f
xwire_sense_q sense_q vss cparasitic C=5f
xwire_sense8 sense8 vss cparasitic C=5f
xwire_sense16 sense16 vss cparasitic C=5f
.ends rivulet_quad
