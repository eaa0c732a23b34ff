* line_bias's response from vctrl to vcn and vcp, with every cell of the line at rest as its load
.csparam vlowest={vlowest}
.csparam vhighest={vhighest}
.csparam points={points}

* supplies
vline vdd 0 {vdd}

* controls
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vcontrol vctrl 0 dc {vdd} ac 1

* line_bias and its load
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
xband_b2 band_b2 band2 vdd 0 sg13g2_inv_1
xband_b1 band_b1 band1 vdd 0 sg13g2_inv_1
xband_b0 band_b0 band0 vdd 0 sg13g2_inv_1

* The bench adds one delay_cell for each cell of delay_line, each with its input low. The whole line
* in one chain defeats every method of finding its operating point at the fast corner.
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f

* Each gain is written over frequency, and the pole is read where it has fallen 3 dB from its
* value at 100 kHz.
.control
set results = model_line_bias.txt
shell rm -f model_line_bias.txt
let k = 0
while k < points
  let control = vhighest - k * (vhighest - vlowest) / (points - 1)
  alter vcontrol dc = $&control
  ac dec 20 1e5 1e10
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
