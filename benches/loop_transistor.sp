* one flip-flop clock pin on each output
xload_i load_i_q load_i_qb i vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_ib load_ib_q load_ib_qb ib vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_q load_q_q load_q_qb q vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1
xload_qb load_qb_q load_qb_qb qb vdd_bench vdd_bench vdd_bench 0 sg13g2_dfrbp_1

* The reference is taken as running before the preset, so the monitor's ramp starts empty.
* Without it ref_ok stays low for the first cycles and hold pulls vctrl towards vdd.
.ic v(xdut.xmonitor.ramp)=0
