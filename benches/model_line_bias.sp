* line_bias's response from vctrl to vcn and vcp, with the whole line at rest as its load
.csparam vlowest={vlowest}
.csparam vhighest={vhighest}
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

* The line's inverter chain defeats gmin stepping, so its outputs start from the levels of a low reference.
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.nodeset v(tap_b0)={vdd} v(tap_b11)={vdd} v(tap_b15)={vdd} v(tap_b16)={vdd} v(tap_b17)={vdd}

* Each gain is written over frequency, and the pole is read where it has fallen 3 dB from its
* value at 100 kHz.
.control
set results = model_line_bias.txt
shell rm -f model_line_bias.txt
let k = 0
while k < points
  let control = vhighest - k * (vhighest - vlowest) / (points - 1)
  alter vcontrol dc = $&control
  ac dec 10 1e5 1e10
  let frequency_hz = real(frequency)
  let gain_n = abs(v(vcn))
  let gain_p = abs(v(vcp))
  let index = 0
  while index < length(frequency_hz)
    let point_frequency = frequency_hz[index]
    let point_n = gain_n[index]
    let point_p = gain_p[index]
    echo "gain $&control $&point_frequency $&point_n $&point_p" >> $results
    let index = index + 1
  end
  setplot const
  destroy all
  let k = k + 1
end
.endc
