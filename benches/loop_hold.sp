* pull of the pump's hold device on vctrl, for the start of the loop runs
.csparam vsupply={vdd}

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
vforce vctrl 0 {0.3*vdd}

xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump up upb dn dnb trim3 trim2 trim1 trim0 hold ipump vctrl vdd 0 charge_pump
xwire_ipump ipump 0 cparasitic C=5f

.control
let point = 0
while point < 2
  let control = (0.3 + 0.4 * point) * vsupply
  alter vforce dc = $&control
  alter vhold dc = 0
  op
  let idle = i(vforce)
  echo "idle $&point $&control $&idle"
  destroy all
  alter vhold dc = $&vsupply
  op
  let held = i(vforce)
  echo "held $&point $&control $&held"
  destroy all
  let point = point + 1
end
.endc
