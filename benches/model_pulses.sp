* net pump charge in each reference cycle, with fb moved against ref by the skew that the caller's source sets for that cycle
.param tref={1/fref}
.csparam tref={tref}
.csparam active={active}
.csparam cycles={cycles}

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* two clocks through kit drivers, both high until the first active edge; source_fb comes from the caller
vsource_ref source_ref 0 pulse({vdd} 0 {active} {edge} {edge} {(1-duty)*tref-edge} {tref})
xdriver_ref tap0 source_ref vdd_bench 0 sg13g2_inv_2
xdriver_fb tap16 source_fb vdd_bench 0 sg13g2_inv_2

* unit tap inverters of the line
xtap_p0 tap_b0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xtap_n0 tap_b0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xtap_p16 tap_b16 tap16 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xtap_n16 tap_b16 tap16 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xwire_tap_b0 tap_b0 0 cparasitic C=5f
xwire_tap_b16 tap_b16 0 cparasitic C=5f

* hold presets the detector and steers both currents into the dump node until just before the first edge
vhold hold 0 pwl(0 {vdd} {active-tref/8} {vdd} {active-tref/8+edge} 0)
xpfd tap_b0 tap_b16 hold up upb dn dnb vdd 0 pfd
.ic v(xpfd.q_up)=0 v(xpfd.q_up_b)={vdd} v(xpfd.q_dn)={vdd} v(xpfd.q_dn_b)=0 v(xpfd.reset_b)={vdd}
.ic v(xpfd.x3.pre_q)=0 v(xpfd.x3.pre_qb)={vdd} v(xpfd.x3.dblatchm)=0 v(xpfd.x3.dbblatch2)={vdd}

* the sampler's clock buffer, its only load on tap_b0
xsampler_clock sampler_clock tap_b0 vdd 0 sg13g2_buf_1
xwire_sampler_clock sampler_clock 0 cparasitic C=15f

* line_bias on the held vctrl sinks the line current from ipump
ven en 0 {vdd}
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* pump at the trim code, vctrl held
vtrim3 trim3 0 {trim3*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold ipump vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter
xwire_vctrl vctrl 0 cparasitic C=30f
xwire_hold hold 0 cparasitic C=5f
xwire_ipump ipump 0 cparasitic C=5f
vforce vctrl 0 {vpump}

* trap rings on the current of the source that holds vctrl, so the charge is integrated with gear
.option method=gear reltol=1e-4 trtol=1 noopiter
.control
set results = model_pulses.txt
shell rm -f model_pulses.txt
let stop = $&active + ($&cycles - 0.125) * $&tref
tran 20p $&stop
let k = 0
while k < $&cycles
  let from = $&active + ($&k - 0.125) * $&tref
  let to = $&from + $&tref
  meas tran charge integ i(vforce) from=$&from to=$&to
  echo "charge $&k $&charge" >> $results
  let k = k + 1
end
.endc
