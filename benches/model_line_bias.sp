* line_bias's response from vctrl to vcn and vcp, with the whole line at rest as its load
.csparam vsupply={vdd}
.csparam vlowest={vlowest}
.csparam points={points}

* supplies
vline vdd 0 {vdd}

* controls
ven en 0 {vdd}
vref ref 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vcontrol vctrl 0 dc {vdd} ac 1

* line_bias and the line
xline_bias vctrl vcn vcp en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 vcn vcp band2 band1 band0 vdd 0 delay_line
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* The pole is taken where each gain has fallen 3 dB from its value at 100 kHz.
.control
set results = model_line_bias.txt
shell rm -f model_line_bias.txt
let k = 0
while k < points
  let control = vsupply - k * (vsupply - vlowest) / (points - 1)
  alter vcontrol dc = $&control
  ac dec 20 1e5 1e10
  let gain_n = abs(v(vcn))
  let gain_p = abs(v(vcp))
  let corner_n = 0.7071 * gain_n[0]
  let corner_p = 0.7071 * gain_p[0]
  meas ac pole_n when gain_n=$&corner_n fall=1
  meas ac pole_p when gain_p=$&corner_p fall=1
  echo "pole $&control $&pole_n $&pole_p" >> $results
  setplot const
  destroy all
  let k = k + 1
end
.endc
