* charge pump currents over trim code and tracking range

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* static instance, vctrl forced
xbias en ibias_cp ibias_cmp vdd vss bias
xcomparator_input ibias_cmp ibias_cmp vss vss sg13_lv_nmos w=4u l=2u m=5
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold ibias_cp vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter
xwire_vctrl vctrl vss cparasitic C=30f
vforce vctrl 0 {0.56*vdd}

* pulsed instance, trim 7, vctrl free on the filter
xbias_pulse en ibias_pulse ibias_cmp_pulse vdd vss bias
xcomparator_pulse ibias_cmp_pulse ibias_cmp_pulse vss vss sg13_lv_nmos w=4u l=2u m=5
vset_up set_up 0 pwl(0 0 10n 0 10.06n {vdd} 10.3n {vdd} 10.36n 0 40n 0 40.06n {vdd} 40.3n {vdd} 40.36n 0)
vset_upb set_upb 0 pwl(0 {vdd} 10n {vdd} 10.06n 0 10.3n 0 10.36n {vdd} 40n {vdd} 40.06n 0 40.3n 0 40.36n {vdd})
vset_dn set_dn 0 pwl(0 0 25n 0 25.06n {vdd} 25.3n {vdd} 25.36n 0 40n 0 40.06n {vdd} 40.3n {vdd} 40.36n 0 60n 0 60.06n {vdd})
vset_dnb set_dnb 0 pwl(0 {vdd} 25n {vdd} 25.06n 0 25.3n 0 25.36n {vdd} 40n {vdd} 40.06n 0 40.3n 0 40.36n {vdd} 60n {vdd} 60.06n 0)
vset_hold set_hold 0 pwl(0 {vdd} 60n {vdd} 60.06n 0)
xdrive_up up_pulse set_upb vdd vss sg13g2_inv_1
xdrive_upb upb_pulse set_up vdd vss sg13g2_inv_1
xdrive_dn dn_pulse set_dnb vdd vss sg13g2_inv_1
xdrive_dnb dnb_pulse set_dn vdd vss sg13g2_inv_1
xdrive_hold hold_pulse set_hold vdd vss sg13g2_inv_1
xwire_up up_pulse vss cparasitic C=5f
xwire_upb upb_pulse vss cparasitic C=5f
xwire_dn dn_pulse vss cparasitic C=5f
xwire_dnb dnb_pulse vss cparasitic C=5f
xwire_hold hold_pulse vss cparasitic C=5f
xwire_ibias ibias_pulse vss cparasitic C=5f
xpump_pulse up_pulse upb_pulse dn_pulse dnb_pulse vss vdd vdd vdd hold_pulse ibias_pulse pump_output vdd vss charge_pump
vsense pump_output vctrl_pulse 0
xfilter_pulse vctrl_pulse vss loop_filter
xwire_pulse vctrl_pulse vss cparasitic C=30f
* the resistor only defines the operating point of the floating filter, 0.1 nA at 100 mV away
rdefine vctrl_pulse vmid 1G
vmid vmid 0 {0.56*vdd}
.ic v(vctrl_pulse)={0.56*vdd}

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
    let fraction = v(vctrl) / $supply
    let k = 0
    while k < length(pumped)
      let point_fraction = fraction[k]
      let point_current = pumped[k]
      echo "current $direction $code $&point_fraction $&point_current" >> $results
      let k = k + 1
    end
  end
end

* leakage with the pump idle at mid-range
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
let force = 0.56 * $supply
alter vforce dc = $&force
alter vdn dc = 0
alter vdnb dc = $supply
op
echo "leakage 0.56 $&i(vforce)" >> $results

* pulses at trim 7, then hold with dn asserted as the preset PFD gives it
tran 10p 110n
meas tran charge_up integ i(vsense) from=9n to=24n
meas tran charge_dn integ i(vsense) from=24n to=39n
meas tran charge_both integ i(vsense) from=39n to=54n
meas tran held find v(vctrl_pulse) at=110n
echo "charge up $&charge_up" >> $results
echo "charge dn $&charge_dn" >> $results
echo "charge both $&charge_both" >> $results
echo "hold $&held" >> $results
.endc
.end
