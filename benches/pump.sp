* charge pump currents over trim code and tracking range, overlapped pulse pairs, hold
.param edge=60p

* supplies
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* line_bias sinks the line current from ipump, each instance driven by its own vctrl
ven en 0 {vdd}

* static instance, vctrl forced
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold ipump_static vctrl vdd 0 charge_pump
vsense_static ipump_static line_static 0
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 line_static en vdd 0 line_bias
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f
xfilter vctrl 0 loop_filter
xwire_vctrl vctrl 0 cparasitic C=30f
xwire_ipump ipump_static 0 cparasitic C=5f
vforce vctrl 0 {0.56*vdd}

* pulsed instance at trim 7, overlapped pairs of 150, 300 and 600 ps, then UP alone and DN alone
.param t1=20n t2=40n t3=60n t4=80n t5=100n
vset_up set_up 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+150p} {vdd} {t1+150p+edge} 0 {t2} 0 {t2+edge} {vdd} {t2+300p} {vdd} {t2+300p+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+600p} {vdd} {t3+600p+edge} 0 {t4} 0 {t4+edge} {vdd} {t4+300p} {vdd} {t4+300p+edge} 0)
vset_upb set_upb 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+150p} 0 {t1+150p+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t2+300p} 0 {t2+300p+edge} {vdd}
+ {t3} {vdd} {t3+edge} 0 {t3+600p} 0 {t3+600p+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t4+300p} 0 {t4+300p+edge} {vdd})
vset_dn set_dn 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+150p} {vdd} {t1+150p+edge} 0 {t2} 0 {t2+edge} {vdd} {t2+300p} {vdd} {t2+300p+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+600p} {vdd} {t3+600p+edge} 0 {t5} 0 {t5+edge} {vdd} {t5+300p} {vdd} {t5+300p+edge} 0)
vset_dnb set_dnb 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+150p} 0 {t1+150p+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t2+300p} 0 {t2+300p+edge} {vdd}
+ {t3} {vdd} {t3+edge} 0 {t3+600p} 0 {t3+600p+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t5+300p} 0 {t5+300p+edge} {vdd})
xdrive_up up_pulse set_upb vdd_bench 0 sg13g2_inv_1
xdrive_upb upb_pulse set_up vdd_bench 0 sg13g2_inv_1
xdrive_dn dn_pulse set_dnb vdd_bench 0 sg13g2_inv_1
xdrive_dnb dnb_pulse set_dn vdd_bench 0 sg13g2_inv_1
xwire_up up_pulse 0 cparasitic C=5f
xwire_upb upb_pulse 0 cparasitic C=5f
xwire_dn dn_pulse 0 cparasitic C=5f
xwire_dnb dnb_pulse 0 cparasitic C=5f
xpump_pulse up_pulse upb_pulse dn_pulse dnb_pulse 0 vdd vdd vdd 0 ipump_pulse vctrl_pulse vdd 0 charge_pump
vsense_pulse ipump_pulse line_pulse 0
xline_bias_pulse vctrl_pulse vcn_pulse vcp_pulse vdd 0 0 0 0 0 line_pulse en vdd 0 line_bias
xwire_vcn_pulse vcn_pulse 0 cparasitic C=5f
xwire_vcp_pulse vcp_pulse 0 cparasitic C=5f
xfilter_pulse vctrl_pulse 0 loop_filter
xwire_vctrl_pulse vctrl_pulse 0 cparasitic C=30f
xwire_ipump_pulse ipump_pulse 0 cparasitic C=5f
vforce_pulse vctrl_pulse 0 {0.56*vdd}

* hold instance, DN asserted as the preset detector leaves it, vctrl free on the filter
xpump_hold 0 vdd vdd 0 vdd vdd vdd vdd vdd ipump_hold vctrl_hold vdd 0 charge_pump
xline_bias_hold vctrl_hold vcn_hold vcp_hold vdd 0 0 0 0 0 ipump_hold en vdd 0 line_bias
xwire_vcn_hold vcn_hold 0 cparasitic C=5f
xwire_vcp_hold vcp_hold 0 cparasitic C=5f
xfilter_hold vctrl_hold 0 loop_filter
xwire_vctrl_hold vctrl_hold 0 cparasitic C=30f
xwire_ipump_hold ipump_hold 0 cparasitic C=5f
.ic v(vctrl_hold)={0.3*vdd}

* trap rings on the current of the source that holds vctrl, so the charge is integrated with gear
.option method=gear reltol=1e-4
.control
set results = pump_currents.txt
op
set supply = "$&v(vdd)"
echo "supply $supply" > $results

* every code over the tracking range
let bound = 0.30 * $supply
set low = "$&bound"
let bound = 0.8201 * $supply
set high = "$&bound"
let bound = 0.13 * $supply
set step = "$&bound"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = $supply * floor($code / 8)
  let level2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let level1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = $supply * ($code - 2 * floor($code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  foreach direction up dn
    if $direction eq up
      alter vup dc = $supply
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $supply
      set polarity = 1
    else
      alter vup dc = 0
      alter vupb dc = $supply
      alter vdn dc = $supply
      alter vdnb dc = 0
      set polarity = -1
    end
    dc vforce $low $high $step
    let pumped = $polarity * i(vforce)
    let line = i(vsense_static)
    let fraction = v(vctrl) / $supply
    let k = 0
    while k < length(pumped)
      let point_fraction = fraction[k]
      let point_current = pumped[k]
      let point_line = line[k]
      echo "current $direction $code $&point_fraction $&point_current $&point_line" >> $results
      let k = k + 1
    end
  end
end

* output compliance at trim 15
alter vtrim3 dc = $supply
alter vtrim2 dc = $supply
alter vtrim1 dc = $supply
alter vtrim0 dc = $supply
let bound = 0.10 * $supply
set low = "$&bound"
let bound = 0.9501 * $supply
set high = "$&bound"
let bound = 0.01 * $supply
set step = "$&bound"
foreach direction up dn
  if $direction eq up
    alter vup dc = $supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $supply
    set polarity = 1
  else
    alter vup dc = 0
    alter vupb dc = $supply
    alter vdn dc = $supply
    alter vdnb dc = 0
    set polarity = -1
  end
  dc vforce $low $high $step
  let pumped = $polarity * i(vforce)
  let line = i(vsense_static)
  let fraction = v(vctrl) / $supply
  let k = 0
  while k < length(pumped)
    let point_fraction = fraction[k]
    let point_current = pumped[k]
    let point_line = line[k]
    echo "sweep $direction $&point_fraction $&point_current $&point_line" >> $results
    let k = k + 1
  end
end

* leakage with the pump idle at mid-range
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let force = 0.56 * $supply
alter vforce dc = $&force
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = 0
alter vdnb dc = $supply
op
echo "leakage 0.56 $&i(vforce)" >> $results

* pulses at trim 7 and hold
tran 5p 118n
meas tran charge_idle integ i(vforce_pulse) from=2n to=18n
meas tran charge_150 integ i(vforce_pulse) from=18n to=34n
meas tran charge_300 integ i(vforce_pulse) from=38n to=54n
meas tran charge_600 integ i(vforce_pulse) from=58n to=74n
meas tran charge_up integ i(vforce_pulse) from=78n to=94n
meas tran charge_dn integ i(vforce_pulse) from=98n to=114n
meas tran pulse_line_current avg i(vsense_pulse) from=2n to=18n
meas tran held find v(vctrl_hold) at=118n
echo "pulse line $&pulse_line_current" >> $results
echo "pair 150 $&charge_150" >> $results
echo "pair 300 $&charge_300" >> $results
echo "pair 600 $&charge_600" >> $results
echo "charge idle $&charge_idle" >> $results
echo "charge up $&charge_up" >> $results
echo "charge dn $&charge_dn" >> $results
echo "hold $&held" >> $results
.endc
.end
