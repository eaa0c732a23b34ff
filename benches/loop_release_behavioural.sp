* The behavioural run releases hold through XSPICE flip-flops wired as the kit registers of the
* transistor release, with the kit register's clock-to-output delay at typical. Three transistor
* flip-flops took four fifths of that run's CPU time.
vreset reset_b 0 pwl(0 0 20p 0 40p {vdd})
vrequest request 0 pwl(0 0 {release_request} 0 {release_request+edge} {vdd})
arelease_in [ref reset_b request] [dref dreset_b drequest] release_adc
arequest_b drequest drequest_b release_inverter
alow low release_low
adivide_a dreset_b dref low divide_b clock_q clock_q_b release_dff
adivide_b dreset_b dref low clock_q_b divide_b divide_b_b release_dff
ahold_register dreset_b clock_q low drequest_b release dhold release_dff
arelease_out [dhold] [hold] release_dac
.model release_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model release_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p input_load=1f)
.model release_inverter d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model release_dff d_dff(clk_delay=200p set_delay=200p reset_delay=200p ic=0 rise_delay=1p fall_delay=1p)
.model release_low d_pulldown(load=1f)
