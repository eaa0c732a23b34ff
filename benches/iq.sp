* rivulet-quad line, combiners and buffers at a fixed control voltage
.param tref={1/fref} edge=80p

* supplies
vmacro vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a two-stage driver, then the duty corrector into the line
vsource source 0 pulse(0 {vdd} 200p {edge} {edge} {duty*tref-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref_pin source_b vdd_bench 0 sg13g2_inv_4
xduty ref_pin ref duty6 duty5 duty4 duty3 duty2 duty1 duty0 vcn vcp vdd 0 duty_corrector
xwire_ref_pin ref_pin 0 cparasitic C=5f
xwire_ref ref 0 cparasitic C=5f

* controls
ven en 0 {vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vhold hold 0 0
vduty6 duty6 0 {duty6*vdd}
vduty5 duty5 0 {duty5*vdd}
vduty4 duty4 0 {duty4*vdd}
vduty3 duty3 0 {duty3*vdd}
vduty2 duty2 0 {duty2*vdd}
vduty1 duty1 0 {duty1*vdd}
vduty0 duty0 0 {duty0*vdd}
vcontrol vctrl 0 {vcontrol}

* line with the loads of the macro
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd 0 delay_line
xpfd tap_b0 tap_b16 hold up upb dn dnb vdd 0 pfd
xsampler tap_b0 tap_b11 tap_b15 tap_b17 s11 s15 s17 vdd 0 lock_sampler
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f
xwire_hold hold 0 cparasitic C=5f

* combiners and buffers
xcombiner_i tap0 tap2 tap4 tap6 combined_i sense_i vdd 0 xor_combiner
xcombiner_q tap1 tap3 tap5 tap7 combined_q sense_q vdd 0 xor_combiner

* edge arbiters, with Q's complement node loaded as I's
xedge sense_i sense8 sense16 d_line d_front vdd 0 edge_sampler
xsense_q_n 0 sense_q 0 0 sg13_lv_nmos w=4u l=0.13u
xsense_q_p vdd sense_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwire_sense_i sense_i 0 cparasitic C=5f
xwire_sense_q sense_q 0 cparasitic C=5f
xwire_sense8 sense8 0 cparasitic C=5f
xwire_sense16 sense16 0 cparasitic C=5f
xbuffer_i combined_i i ib vdd 0 clock_buffer
xbuffer_q combined_q q qb vdd 0 clock_buffer
xwire_combined_i combined_i 0 cparasitic C=10f
xwire_combined_q combined_q 0 cparasitic C=10f
xwire_i i 0 cparasitic C=20f
xwire_ib ib 0 cparasitic C=20f
xwire_q q 0 cparasitic C=20f
xwire_qb qb 0 cparasitic C=20f

* one flip-flop clock pin on each output
xload_i load_i_q load_i_qb i vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_ib load_ib_q load_ib_qb ib vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_q load_q_q load_q_qb q vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_qb load_qb_q load_qb_qb qb vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1

* The run stops at I's first edge of the second period, once tap 0's second edge, tap 16's first edge and
* its copy at the line arbiter have passed, since the figures read nothing later. The time condition goes
* last, because a stop whose first condition is on time makes ngspice set a breakpoint there, which would
* move the time steps.
.option method=trap klu
.csparam stop={stop}
.csparam step={step}
.csparam vhalf={vdd/2}
.csparam second={200p+tref}
.control
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap_b0) v(tap_b16) v(combined_i) v(combined_q) v(i) v(q) v(xline.tap8) v(xline.tap16) v(sense_i) v(xedge.true8) v(xedge.complement8) v(xedge.true16)
stop when v(tap_b0) < $&vhalf when v(tap_b16) < $&vhalf when v(xedge.true16) > $&vhalf when v(i) > $&vhalf when time > $&second
tran $&step $&stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata iq.dat v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap_b0) v(tap_b16) v(combined_i) v(combined_q) v(i) v(q) v(xline.tap8) v(xline.tap16) v(sense_i) v(xedge.true8) v(xedge.complement8) v(xedge.true16)
.endc
