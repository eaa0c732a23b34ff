* pump currents through line_bias over trim and vctrl, and the capacitance of vctrl
.csparam vsupply={vdd}
.csparam vhalf={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* controls
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vwide wide 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vforce vctrl 0 dc {vdd} ac 1

* blocks on vctrl
xbias en ibias_cp ibias_cmp vdd vss bias
xline_bias vctrl vcn vcp vdd vss vss vss vss vss ipump en vdd vss line_bias
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold ipump vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter
xcomparator vctrl wide ibias_cmp vc_lo vc_hi vdd vss window_comparator

* estimated wire loads
xwire_vctrl vctrl vss cparasitic C=30f
xwire_vcn vcn vss cparasitic C=5f
xwire_vcp vcp vss cparasitic C=5f
xwire_ibias_cp ibias_cp vss cparasitic C=5f
xwire_ipump ipump vss cparasitic C=5f
xwire_ibias_cmp ibias_cmp vss cparasitic C=5f
xwire_vc_lo vc_lo vss cparasitic C=5f
xwire_vc_hi vc_hi vss cparasitic C=5f

* Plain Newton iteration fails at every operating point here, so each goes straight to gmin stepping.
.option noopiter
.control
set results = model_pump.txt
shell rm -f model_pump.txt
set supply = "$&vsupply"

* capacitance of vctrl with the pump idle
foreach fraction 0.3 0.5 0.7 0.9
  let level = $fraction * $&vsupply
  alter vforce dc = $&level
  ac lin 1 1e6 1e6
  let capacitance = abs(imag(i(vforce))) / (2 * pi * 1e6)
  echo "capacitance $&level $&capacitance" >> $results
  setplot const
  destroy all
end

* up and dn current over vctrl at the ends of the trim range, and at every other code at mid-range.
* The middle codes come from dc runs over the two lower trim bits, so each code starts from the
* solution of the one before instead of a fresh operating point.
let low = 0.2 * $supply
let high = 1.0001 * $supply
let step = 0.1 * $supply
let middle = 0.6 * $supply
dc vforce $&low $&high $&step
let idle = i(vforce)
let control = v(vctrl)
let k = 0
while k < length(idle)
  let point_control = control[k]
  let point_current = idle[k]
  echo "idle $&point_control $&point_current" >> $results
  let k = k + 1
end
setplot const
destroy all

* up
alter vup dc = $supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $supply
foreach code 0 15
  let level = $supply * $code / 15
  alter vtrim3 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim0 dc = $&level
  dc vforce $&low $&high $&step
  let pumped = i(vforce)
  let control = v(vctrl)
  let k = 0
  while k < length(pumped)
    let point_control = control[k]
    let point_current = pumped[k]
    echo "current up $code $&point_control $&point_current" >> $results
    let k = k + 1
  end
  setplot const
  destroy all
end
alter vforce dc = $&middle
foreach upper 0 1 2 3
  let level3 = $supply * floor($upper / 2)
  let level2 = $supply * ($upper - 2 * floor($upper / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  dc vtrim0 0 $supply $supply vtrim1 0 $supply $supply
  let pumped = i(vforce)
  let control = v(vctrl)
  let codes = 4 * $upper + 2 * floor(v(trim1) / $supply + 0.5) + floor(v(trim0) / $supply + 0.5)
  let k = 0
  while k < length(pumped)
    let code = codes[k]
    if (code > 0) & (code < 15)
      let point_control = control[k]
      let point_current = pumped[k]
      echo "current up $&code $&point_control $&point_current" >> $results
    end
    let k = k + 1
  end
  setplot const
  destroy all
end

* dn
alter vdn dc = $supply
alter vdnb dc = 0
alter vup dc = 0
alter vupb dc = $supply
foreach code 0 15
  let level = $supply * $code / 15
  alter vtrim3 dc = $&level
  alter vtrim2 dc = $&level
  alter vtrim1 dc = $&level
  alter vtrim0 dc = $&level
  dc vforce $&low $&high $&step
  let pumped = i(vforce)
  let control = v(vctrl)
  let k = 0
  while k < length(pumped)
    let point_control = control[k]
    let point_current = pumped[k]
    echo "current dn $code $&point_control $&point_current" >> $results
    let k = k + 1
  end
  setplot const
  destroy all
end
alter vforce dc = $&middle
foreach upper 0 1 2 3
  let level3 = $supply * floor($upper / 2)
  let level2 = $supply * ($upper - 2 * floor($upper / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  dc vtrim0 0 $supply $supply vtrim1 0 $supply $supply
  let pumped = i(vforce)
  let control = v(vctrl)
  let codes = 4 * $upper + 2 * floor(v(trim1) / $supply + 0.5) + floor(v(trim0) / $supply + 0.5)
  let k = 0
  while k < length(pumped)
    let code = codes[k]
    if (code > 0) & (code < 15)
      let point_control = control[k]
      let point_current = pumped[k]
      echo "current dn $&code $&point_control $&point_current" >> $results
    end
    let k = k + 1
  end
  setplot const
  destroy all
end

.endc
