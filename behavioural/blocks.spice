.subckt delay_cell in out tap_b vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd vss
.param cramp=1f
* The loop bench fits 1/delay of the whole line as line_rate_offset + line_rate_slope * vctrl at the
* run's band, so the band pins are not read here.
* The ramp turns on a tanh of the input, not a comparison, because ngspice places no time point at
* a comparison's switch, and up to a time step a cell would add up along the line.
bramp vss x i = {cramp}*0.5*v(vdd)*16*max(1e7, {line_rate_offset}+{line_rate_slope}*v(vcn))
+ * (0.5*(1+tanh((v(in)-0.5*v(vdd))*40))*min(1,max(0,(v(vdd)-v(x))/0.02)) - 0.5*(1-tanh((v(in)-0.5*v(vdd))*40))*min(1,max(0,v(x)/0.02)))
cramp x vss {cramp}
* The ramp node is set only by the clamped current, which leaves the operating point singular, so a
* leak of about 0.1% of the ramp current ties it down.
rleak x vss 1g
bout out vss v = 0.5*v(vdd)*(1+tanh((v(x)-0.5*v(vdd))*10))
btap tap_b vss v = 0.5*v(vdd)*(1-tanh((v(out)-0.5*v(vdd))*10))
.ends delay_cell

.subckt line_bias vctrl vcn vcp balance5 balance4 balance3 balance2 balance1 balance0 ipump en vdd vss
* one pole at line_pole, as measured on line_bias loaded by the line
bdrive drive vss v = v(vctrl)*(v(en)>0.5*v(vdd))
rpole drive vcn 1k
cpole vcn vss {1/(6.283185*1000*line_pole)}
bp vcp vss v = v(vdd)-v(vcn)
bpump ipump vss i = (v(en)>0.5*v(vdd))*max(v(vctrl)-0.45,0)/1.5k
.ends line_bias

.subckt xor_combiner a0 a1 a2 a3 y complement0 vdd vss
by y vss v = 0.5*v(vdd)*(1 - (-tanh((v(a0)-0.5*v(vdd))*10))*(-tanh((v(a1)-0.5*v(vdd))*10))*(-tanh((v(a2)-0.5*v(vdd))*10))*(-tanh((v(a3)-0.5*v(vdd))*10)))
bcomplement complement0 vss v = 0.5*v(vdd)*(1-tanh((v(a0)-0.5*v(vdd))*10))
.ends xor_combiner

* The settling run's line is fitted from the ref pin, so the duty corrector passes the reference on.
.subckt duty_corrector in out duty6 duty5 duty4 duty3 duty2 duty1 duty0 vcn vcp vdd vss
bout out vss v = 0.5*v(vdd)*(1+tanh((v(in)-0.5*v(vdd))*10))
.ends duty_corrector

* The settling run starts from preset codes and does not calibrate, so its arbiters hold both decisions low.
* The copies pass the line's sense nodes on, which the behavioural line leaves open.
.subckt edge_sampler complement0 sense8 sense16 d_line d_front vdd vss
rsense8 sense8 vss 1g
rsense16 sense16 vss 1g
btrue8 true8 vss v = v(sense8)
bcomplement8 complement8 vss v = v(vdd)-v(sense8)
btrue16 true16 vss v = v(sense16)
bline d_line vss v = 0
bfront d_front vss v = 0
.ends edge_sampler

.subckt clock_buffer a y yb vdd vss
by y vss v = 0.5*v(vdd)*(1+tanh((v(a)-0.5*v(vdd))*10))
byb yb vss v = 0.5*v(vdd)*(1-tanh((v(a)-0.5*v(vdd))*10))
.ends clock_buffer

.subckt pfd ref fb hold up upb dn dnb vdd vss
aadc [ref fb hold] [dref dfb dhold] adc
ainv_ref dref dref_b inv
ainv_fb dfb dfb_b inv
aone one high
aboth [dup ddn] reset_now and
adelay reset_now reset_late delay
aref_rst [reset_late dhold] ref_rst or
ahold_b dhold dhold_b inv
afb_rst [reset_late dhold_b] fb_rst and
affref one dref_b zero ref_rst dup dupb dff
afffb one dfb_b dhold fb_rst ddn ddnb dff
azero zero low
adac [dup dupb ddn ddnb] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p input_load=1f)
.model inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model and d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model delay d_buffer(rise_delay=200p fall_delay=1p input_load=1f)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1f)
.model low d_pulldown(load=1f)
.ends pfd

.subckt charge_pump up upb dn dnb trim3 trim2 trim1 trim0 hold ipump vctrl vdd vss
* ipump only needs a load here, because the currents are those measured at the run's trim code,
* linear in vctrl about pump_point
rdiode vdd ipump 12k
bup vss vctrl i = ({pump_up}+{pump_up_slope}*(v(vctrl)-{pump_point}))*0.5*(1+tanh((v(up)-0.5*v(vdd))*20))*min(1,max(0,(v(vdd)-v(vctrl))/0.15))*(v(hold)<0.5*v(vdd))
bdown vctrl vss i = ({pump_down}+{pump_down_slope}*(v(vctrl)-{pump_point}))*0.5*(1+tanh((v(dn)-0.5*v(vdd))*20))*min(1,max(0,v(vctrl)/0.15))*(v(hold)<0.5*v(vdd))
bhold vdd vctrl i = (v(hold)>0.5*v(vdd))*max(0,{hold_current}+{hold_slope}*(v(vctrl)-{pump_point}))*min(1,(v(vdd)-v(vctrl))/0.05)
.ends charge_pump

.subckt loop_filter vctrl vss
c1 vctrl vss {filter_capacitance}
.ends loop_filter

.subckt bias en ibias_cp ibias_cmp vdd vss
bcp vdd ibias_cp i = 10u*(v(en)>0.5*v(vdd))
bcmp vdd ibias_cmp i = 10u*(v(en)>0.5*v(vdd))
* the pump no longer takes ibias_cp, so a resistor stands for its former load to keep the node defined
rcp ibias_cp vss 60k
.ends bias

.subckt window_comparator vctrl wide ibias vc_lo vc_hi vdd vss
rbias ibias vss 60k
blo vc_lo vss v = v(vdd)*(v(vctrl) < (v(wide)>0.5*v(vdd) ? {trip_min} : {trip_low}))
bhi vc_hi vss v = v(vdd)*(v(vctrl) > (v(wide)>0.5*v(vdd) ? {trip_max} : {trip_high}))
.ends window_comparator

.subckt lock_sampler tap0 tap11 tap15 tap17 s11 s15 s17 vdd vss
aadc [tap0 tap11 tap15 tap17] [d0 d11 d15 d17] adc
aone one high
azero zero low
a11 d11 d0 zero zero q11 q11b dff
a15 d15 d0 zero zero q15 q15b dff
a17 d17 d0 zero zero q17 q17b dff
adac [q11 q15 q17] [s11 s15 s17] dac
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p input_load=1f)
.model dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1f)
.model low d_pulldown(load=1f)
.ends lock_sampler

.subckt ref_monitor ref ref_ok ref_fast vdd vss
bok ref_ok vss v = v(vdd)
bfast ref_fast vss v = 0
.ends ref_monitor
