* rivulet-quad line bias, small-signal response from vctrl to the starving gates with the whole line as load

.csparam vsupply={vdd}

vline vdd 0 {vdd}
ven en 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}
vref ref 0 0
vcontrol vctrl 0 0.6 ac 1

* line bias into the pump's input diode and into the line
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
vpump_current vdd pump_supply 0
xpump_diode ipump ipump pump_supply pump_supply sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd 0 delay_line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

.nodeset v(xline.ref_b)={vdd} v(xline.front_in)=0 v(xline.front)=0 v(xline.xcell_front_mid)={vdd}
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.nodeset v(xline.tap8)=0 v(xline.tap9)=0 v(xline.tap10)=0 v(xline.tap11)=0 v(xline.tap12)=0
.nodeset v(xline.tap13)=0 v(xline.tap14)=0 v(xline.tap15)=0 v(xline.tap16)=0 v(xline.tap17)=0

* The line stands still with every bank load on, its largest load on vcn and vcp. Each node's
* response falls from its low-frequency value, and its -3 dB frequency is taken as the pole.
* vctrl steps over the window of every corner, and the lowest pole is the figure.
.control
let lowest = 1e12
let point = 0
while point < 4
  let control = 0.45 + 0.15 * point
  alter vcontrol dc = $&control
  ac dec 40 1e6 1e10
  let gain_n = mag(v(vcn))
  let gain_p = mag(v(vcp))
  let gain_i = mag(i(vpump_current))
  let edge_n = gain_n[0] / sqrt(2)
  let edge_p = gain_p[0] / sqrt(2)
  let edge_i = gain_i[0] / sqrt(2)
  meas ac pole_n when gain_n=$&edge_n fall=1
  meas ac pole_p when gain_p=$&edge_p fall=1
  meas ac pole_i when gain_i=$&edge_i fall=1
  echo "vctrl $&control: vcn $&pole_n Hz, vcp $&pole_p Hz, ipump $&pole_i Hz"
  if pole_n < const.lowest
    let const.lowest = pole_n
  end
  if pole_p < const.lowest
    let const.lowest = pole_p
  end
  if pole_i < const.lowest
    let const.lowest = pole_i
  end
  setplot const
  destroy all
  let point = point + 1
end
let pole_mhz = const.lowest / 1e6
print pole_mhz
.endc

.end
