* rivulet_quad closed loop from a preset band with a phase error
.param tref={1/fref} edge=80p

* supplies
vmacro vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a two-stage driver
vsource source 0 pulse(0 {vdd} 200p {edge} {edge} {duty*tref-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* controls
ven en 0 {vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}
vhold hold 0 pwl(0 {vdd} 50p 0)
vwide wide 0 0

xdut vdd 0 ref en band2 band1 band0 trim3 trim2 trim1 trim0 hold wide i ib q qb vc_lo vc_hi s11 s15 s17 ref_ok vctrl rivulet_quad

* one flip-flop clock pin on each output
xload_i load_i_q load_i_qb i vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_ib load_ib_q load_ib_qb ib vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_q load_q_q load_q_qb q vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_qb load_qb_q load_qb_qb qb vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1

* hold is high at the operating point, so the PFD starts preset
.ic v(vctrl)={vpreset}

* The reference is taken as running before the preset, so the monitor's ramp starts empty.
* Without it ref_ok stays low for the first cycles and hold pulls vctrl towards vdd.
.ic v(xdut.xmonitor.ramp)=0

.option method=trap
.csparam stop={cycles*tref}
.csparam step={step}
.control
tran $&step $&stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(xdut.tap_b0) v(xdut.tap_b16) v(i) v(q) v(vctrl) i(vmacro) v(ref) v(s11) v(s15) v(s17) v(vc_lo) v(vc_hi)
.endc
