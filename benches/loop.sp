* rivulet_quad closed loop from a preset band and control voltage
.param tref={1/fref} edge=80p

* supplies
vmacro vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a two-stage driver, with a gap where a run asks for one
vpulse pulse 0 pulse({first} {second} {start} {edge} {edge} {width} {tref})
vgate gate 0 pwl(0 1 {gap_start} 1 {gap_start+edge} 0 {gap_stop} 0 {gap_stop+edge} 1)
bsource source 0 v = v(pulse)*v(gate)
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
vwide wide 0 0
* balance and duty at their middle codes, the calibration's null being taken from the run's own edges
vbalance5 balance5 0 {vdd}
vbalance4 balance4 0 0
vbalance3 balance3 0 0
vbalance2 balance2 0 0
vbalance1 balance1 0 0
vbalance0 balance0 0 0
vduty6 duty6 0 {vdd}
vduty5 duty5 0 0
vduty4 duty4 0 0
vduty3 duty3 0 0
vduty2 duty2 0 0
vduty1 duty1 0 0
vduty0 duty0 0 0

xdut vdd 0 ref en band2 band1 band0 trim3 trim2 trim1 trim0 balance5 balance4 balance3 balance2 balance1 balance0 duty6 duty5 duty4 duty3 duty2 duty1 duty0 hold wide i ib q qb vc_lo vc_hi s11 s15 s17 d_line d_front ref_ok ref_fast vctrl rivulet_quad

.ic v(vctrl)={vpreset}

.option method=trap
.csparam stop={cycles*tref+start}
.csparam step={step}
.control
save v(xdut.tap_b0) v(xdut.tap_b16) v(i) v(vctrl) i(vmacro) v(ref) v(hold) v(s11) v(s15) v(s17) v(vc_lo) v(vc_hi) v(ref_ok) v(xdut.dn) v(xdut.up) v(xdut.tap0) v(xdut.sense_i) v(xdut.xedge.true8) v(xdut.xedge.complement8) v(xdut.xedge.true16)
tran $&step $&stop
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(xdut.tap_b0) v(xdut.tap_b16) v(i) v(vctrl) i(vmacro) v(ref) v(hold) v(s11) v(s15) v(s17) v(vc_lo) v(vc_hi) v(ref_ok) v(xdut.dn) v(xdut.up) v(xdut.tap0) v(xdut.sense_i) v(xdut.xedge.true8) v(xdut.xedge.complement8) v(xdut.xedge.true16)
.endc
