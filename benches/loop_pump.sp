* pump UP and DN currents over trim at two control voltages, for the loop bench
.csparam vsupply={vdd}
.csparam vfirst={vfirst}
.csparam vsecond={vsecond}

vsupply vdd 0 {vdd}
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
vforce vctrl 0 {vfirst}

xbias en ibias_cp ibias_cmp vdd 0 bias
xcomparator_input ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=4u l=2u m=5
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold ibias_cp vctrl vdd 0 charge_pump
xwire_ibias_cp ibias_cp 0 cparasitic C=5f

* Currents are positive into vctrl for UP and out of it for DN.
.control
let code = 0
while code < 16
  alter vtrim3 dc = $&vsupply * floor(code / 8)
  alter vtrim2 dc = $&vsupply * (floor(code / 4) - 2 * floor(code / 8))
  alter vtrim1 dc = $&vsupply * (floor(code / 2) - 2 * floor(code / 4))
  alter vtrim0 dc = $&vsupply * (code - 2 * floor(code / 2))
  let point = 0
  while point < 2
    let control = vfirst + point * (vsecond - vfirst)
    alter vforce dc = $&control
    alter vup dc = $&vsupply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vsupply
    op
    let up_current = i(vforce)
    echo "up $&code $&control $&up_current"
    destroy all
    alter vup dc = 0
    alter vupb dc = $&vsupply
    alter vdn dc = $&vsupply
    alter vdnb dc = 0
    op
    let down_current = -i(vforce)
    echo "down $&code $&control $&down_current"
    destroy all
    let point = point + 1
  end
  let code = code + 1
end
.endc
