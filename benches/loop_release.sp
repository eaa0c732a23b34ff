* The logic divides ref by four and releases hold from a register on that clock, so hold falls
* a clock-to-output delay after a reference rising edge. The request is a bench control that rises
* half a reference period before the releasing edge, or before the first edge.
vreset reset_b 0 pwl(0 0 20p 0 40p {vdd})
vrequest request 0 pwl(0 0 {release_request} 0 {release_request+edge} {vdd})
xdivide_a clock_q clock_q_b ref reset_b divide_b_b vdd_bench 0 sg13g2_dfrbp_1
xdivide_b divide_b divide_b_b ref reset_b clock_q vdd_bench 0 sg13g2_dfrbp_1
xhold_register release hold clock_q reset_b request vdd_bench 0 sg13g2_dfrbp_1
xwire_clock_q clock_q 0 cparasitic C=5f
xwire_hold hold 0 cparasitic C=5f
