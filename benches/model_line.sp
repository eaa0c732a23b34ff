* cell delay against vctrl in a range of bands, from a short stretch of line cells
.param tref={1/fref} edge=80p
.csparam period={1/fref}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam vlowest={vlowest}
.csparam vhighest={vhighest}
.csparam points={points}
.csparam spacing={spacing}
.csparam lowest_band={lowest_band}
.csparam highest_band={highest_band}

* supplies
vline vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through a two-stage driver
vsource source 0 pulse(0 {vdd} 200p {edge} {edge} {tref/2-edge} {tref})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4

* controls
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vcontrol vctrl 0 {vdd}

* line_bias and a short stretch of line cells, each tap loaded as in the line
xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias
xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40
xwire_ipump ipump 0 cparasitic C=5f
xwire_vcn vcn 0 cparasitic C=5f
xwire_vcp vcp 0 cparasitic C=5f
xband_b2 band_b2 band2 vdd 0 sg13g2_inv_1
xband_b1 band_b1 band1 vdd 0 sg13g2_inv_1
xband_b0 band_b0 band0 vdd 0 sg13g2_inv_1
xfront ref chain0 chain_b0 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xcell1 chain0 chain1 chain_b1 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xcell2 chain1 chain2 chain_b2 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xcell3 chain2 chain3 chain_b3 vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell
xdummy_n0 dummy_input0 chain0 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p0 dummy_input0 chain0 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n0 dummy_buffered0 dummy_input0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p0 dummy_buffered0 dummy_input0 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input0 dummy_input0 0 cparasitic C=2f
xdummy_n1 dummy_input1 chain1 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p1 dummy_input1 chain1 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n1 dummy_buffered1 dummy_input1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p1 dummy_buffered1 dummy_input1 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input1 dummy_input1 0 cparasitic C=2f
xdummy_n2 dummy_input2 chain2 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p2 dummy_input2 chain2 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n2 dummy_buffered2 dummy_input2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p2 dummy_buffered2 dummy_input2 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input2 dummy_input2 0 cparasitic C=2f
xdummy_n3 dummy_input3 chain3 0 0 sg13_lv_nmos w=0.75u l=0.16u
xdummy_p3 dummy_input3 chain3 vdd vdd sg13_lv_pmos w=2.35u l=0.16u
xdummy_buffer_n3 dummy_buffered3 dummy_input3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=2
xdummy_buffer_p3 dummy_buffered3 dummy_input3 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=2
xwire_dummy_input3 dummy_input3 0 cparasitic C=2f

.option method=trap klu

* The chain defeats gmin stepping, so the operating point starts from the levels that a low reference gives.
.nodeset v(chain0)=0 v(xfront.mid)={vdd} v(chain_b0)={vdd}
.nodeset v(chain1)=0 v(xcell1.mid)={vdd} v(chain_b1)={vdd} v(chain2)=0 v(xcell2.mid)={vdd} v(chain_b2)={vdd} v(chain3)=0 v(xcell3.mid)={vdd} v(chain_b3)={vdd}


* Each run is two reference periods and measures the second rising edge through cells 1 and 2, which
* cell 3 loads. vctrl steps down from vdd, closer together where the delay bends, and each run may last
* three times the delay of the step before, because the delay bends sharply below the search window.
* A run stops at the first point after that edge has passed chain_b2, where chain3 is still low from the
* falling edge. The time condition goes last, because a stop whose first condition is on time makes ngspice
* set a breakpoint there, which would move the time steps. Below the window the floor current alone can
* leave the cells slower than a third of a period, where the second edge would meet the first in the
* chain, so those points time the first edge from rest.
.control
shell rm -f model_line.txt
save v(chain_b0) v(chain_b2) v(chain3)
let band = lowest_band
while band <= highest_band
  alter vband2 dc = $&vsupply * floor(band / 4)
  alter vband1 dc = $&vsupply * (floor(band / 2) - 2 * floor(band / 4))
  alter vband0 dc = $&vsupply * (band - 2 * floor(band / 2))
  let last = period
  let k = 0
  while k < points
    let control = vlowest + (vhighest - vlowest) * ((points - 1 - k) / (points - 1)) ^ spacing
    alter vcontrol dc = $&control
    if last < period / 3
      let stop = 0.2e-9 + period + 3 * last + 1e-9
      let second = 0.2e-9 + period
      stop when v(chain_b2) < $&vhalf when v(chain3) < $&vhalf when time > $&second
      tran 20p $&stop 0 50p
      meas tran line_delay trig v(chain_b0) val=$&vhalf fall=2 targ v(chain_b2) val=$&vhalf fall=2
    else
      let stop = 0.2e-9 + 9 * last + 1e-9
      stop when v(chain_b2) < $&vhalf when time > 0.3e-9
      tran 20p $&stop 0 50p
      meas tran line_delay trig v(chain_b0) val=$&vhalf fall=1 targ v(chain_b2) val=$&vhalf fall=1
    end
    echo "delay $&band $&control $&line_delay" >> model_line.txt
    let last = line_delay
    delete all
    setplot const
    destroy all
    let k = k + 1
  end
  let band = band + 1
end

.endc
