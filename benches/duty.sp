* rivulet-quad duty corrector, bit weights, end codes and major transitions at both rates, on line_bias at lock

.param edge=80p
.param period=6.6667n
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam lock150={vcontrol150}
.csparam lock125={vcontrol125}
.csparam band150={lock_band150}
.csparam band125={lock_band125}

* supplies
vline vdd 0 {vdd}
vcorrector vdd_corrector 0 {vdd}
vpair vdd_pair 0 {vdd}
vbench vdd_bench 0 {vdd}

* line_bias at the lock point, loaded by the line's cells
vcontrol vctrl 0 {vcontrol150}
ven en 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vband_b2 band_b2 0 {vdd}
vband_b1 band_b1 0 {vdd}
vband_b0 band_b0 0 {vdd}

* reference through the host's two-stage driver, one copy for each device under test
vsource source 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4
xdriver1_pair source_b_pair source vdd_bench 0 sg13g2_inv_2
xdriver2_pair ref_pair source_b_pair vdd_bench 0 sg13g2_inv_4

* code
vduty6 duty6 0 {vdd}
vduty5 duty5 0 0
vduty4 duty4 0 0
vduty3 duty3 0 0
vduty2 duty2 0 0
vduty1 duty1 0 0
vduty0 duty0 0 0

* corrector on the line's own vcn and vcp, into the line's input buffer
xcorrector ref line_ref duty6 duty5 duty4 duty3 duty2 duty1 duty0 vcn vcp vdd_corrector 0 duty_corrector
xwire_line_ref line_ref 0 cparasitic C=5f
xinput_a ref_b line_ref vdd 0 sg13g2_inv_1
xinput_b front_in ref_b vdd 0 sg13g2_inv_1

* plain pair of inverters into the same load
xpair_a pair_b ref_pair vdd_pair 0 sg13g2_inv_1
xpair_b pair_ref pair_b vdd_pair 0 sg13g2_inv_1
xwire_pair_ref pair_ref 0 cparasitic C=5f
xpair_input_a pair_ref_b pair_ref vdd 0 sg13g2_inv_1
xpair_input_b pair_front_in pair_ref_b vdd 0 sg13g2_inv_1

.option method=trap reltol=1e-4
.control
set results = duty_edges.txt
shell rm -f $results
save v(ref) v(line_ref) v(ref_pair) v(pair_ref) v(vcn) v(vcp)
echo "supply $&vsupply" > $results

* Each run starts from the operating point with the new code and times the first period's edges, whose
* starving source nodes start as settled as they are after half a period of rest.
foreach rate 150 125
  if $rate eq 150
    let cycle = 6.6667e-9
    let vcontrol = $&lock150
    let band = $&band150
  else
    let cycle = 8e-9
    let vcontrol = $&lock125
    let band = $&band125
  end
  alterparam period = $&cycle
  reset
  alter vcontrol dc = $&vcontrol
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  let level = $&vsupply * bit2
  alter vband2 dc = $&level
  let level = $&vsupply * (1 - bit2)
  alter vband_b2 dc = $&level
  let level = $&vsupply * bit1
  alter vband1 dc = $&level
  let level = $&vsupply * (1 - bit1)
  alter vband_b1 dc = $&level
  let level = $&vsupply * bit0
  alter vband0 dc = $&level
  let level = $&vsupply * (1 - bit0)
  alter vband_b0 dc = $&level
  let finish = 0.2e-9 + 0.5 * cycle + 1.5e-9
  foreach word 64 0 127 65 66 68 72 80 96 31 32 63 95
    let code = $word
    let level6 = $&vsupply * floor(code / 64)
    let level5 = $&vsupply * (floor(code / 32) - 2 * floor(code / 64))
    let level4 = $&vsupply * (floor(code / 16) - 2 * floor(code / 32))
    let level3 = $&vsupply * (floor(code / 8) - 2 * floor(code / 16))
    let level2 = $&vsupply * (floor(code / 4) - 2 * floor(code / 8))
    let level1 = $&vsupply * (floor(code / 2) - 2 * floor(code / 4))
    let level0 = $&vsupply * (code - 2 * floor(code / 2))
    alter vduty6 dc = $&level6
    alter vduty5 dc = $&level5
    alter vduty4 dc = $&level4
    alter vduty3 dc = $&level3
    alter vduty2 dc = $&level2
    alter vduty1 dc = $&level1
    alter vduty0 dc = $&level0
    tran 5p $&finish
    meas tran rise_in when v(ref)=$&vhalf rise=1
    meas tran fall_in when v(ref)=$&vhalf fall=1
    meas tran rise_out when v(line_ref)=$&vhalf rise=1
    meas tran fall_out when v(line_ref)=$&vhalf fall=1
    let rise_delay = rise_out - rise_in
    let fall_delay = fall_out - fall_in
    echo "code $rate $&code $&rise_in $&fall_in $&rise_delay $&fall_delay" >> $results
    if code = 64
      meas tran rise_pair_in when v(ref_pair)=$&vhalf rise=1
      meas tran fall_pair_in when v(ref_pair)=$&vhalf fall=1
      meas tran rise_pair when v(pair_ref)=$&vhalf rise=1
      meas tran fall_pair when v(pair_ref)=$&vhalf fall=1
      let rise_pair_delay = rise_pair - rise_pair_in
      let fall_pair_delay = fall_pair - fall_pair_in
      echo "pair $rate $&rise_pair_in $&fall_pair_in $&rise_pair_delay $&fall_pair_delay" >> $results
      meas tran vcn_high max v(vcn) from=0.1n to=$&finish
      meas tran vcn_low min v(vcn) from=0.1n to=$&finish
      meas tran vcp_high max v(vcp) from=0.1n to=$&finish
      meas tran vcp_low min v(vcp) from=0.1n to=$&finish
      let vcn_swing = vcn_high - vcn_low
      let vcp_swing = vcp_high - vcp_low
      echo "ripple $rate $&vcn_swing $&vcp_swing" >> $results
      if $rate eq 150
        meas tran rise_time trig v(line_ref) val=0.2*$&vsupply rise=1 targ v(line_ref) val=0.8*$&vsupply rise=1
        meas tran fall_time trig v(line_ref) val=0.8*$&vsupply fall=1 targ v(line_ref) val=0.2*$&vsupply fall=1
        echo "slope $&rise_time $&fall_time" >> $results
        let raised = $&vsupply + 0.01
        alter vcorrector dc = $&raised
        alter vpair dc = $&raised
        tran 5p $&finish
        meas tran rise_in when v(ref)=$&vhalf rise=1
        meas tran fall_in when v(ref)=$&vhalf fall=1
        meas tran rise_out when v(line_ref)=$&vhalf rise=1
        meas tran fall_out when v(line_ref)=$&vhalf fall=1
        meas tran rise_pair_in when v(ref_pair)=$&vhalf rise=1
        meas tran fall_pair_in when v(ref_pair)=$&vhalf fall=1
        meas tran rise_pair when v(pair_ref)=$&vhalf rise=1
        meas tran fall_pair when v(pair_ref)=$&vhalf fall=1
        let rise_delay = rise_out - rise_in
        let fall_delay = fall_out - fall_in
        let rise_pair_delay = rise_pair - rise_pair_in
        let fall_pair_delay = fall_pair - fall_pair_in
        echo "raised $&rise_in $&fall_in $&rise_delay $&fall_delay $&rise_pair_in $&fall_pair_in $&rise_pair_delay $&fall_pair_delay" >> $results
        alter vcorrector dc = $&vsupply
        alter vpair dc = $&vsupply
      end
    end
    setplot const
    destroy all
  end
end
.endc
