* rivulet-quad duty corrector bias, line_bias at the lock points of both rates

.csparam lock150={vcontrol150}
.csparam lock125={vcontrol125}

vline vdd 0 {vdd}
ven en 0 {vdd}
vcontrol vctrl 0 {vcontrol150}
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

.control
op
print v(vcn) v(vcp)
alter vcontrol dc = $&lock125
op
print v(vcn) v(vcp)
.endc
