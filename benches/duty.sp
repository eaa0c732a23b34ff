* rivulet-quad duty corrector, high time over every code at both rates, biased as line_bias is at lock

.param edge=80p
.param period=6.6667n
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam vcn150={bias_n150}
.csparam vcp150={bias_p150}
.csparam vcn125={bias_n125}
.csparam vcp125={bias_p125}

* supplies
vline vdd 0 {vdd}
vcorrector vdd_corrector 0 {vdd}
vpair vdd_pair 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference through the host's two-stage driver, one copy for each device under test
vsource source 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
xdriver1 source_b source vdd_bench 0 sg13g2_inv_2
xdriver2 ref source_b vdd_bench 0 sg13g2_inv_4
xdriver1_pair source_b_pair source vdd_bench 0 sg13g2_inv_2
xdriver2_pair ref_pair source_b_pair vdd_bench 0 sg13g2_inv_4

* line_bias's outputs at the lock point
vbias_n vcn 0 {bias_n150}
vbias_p vcp 0 {bias_p150}

* code
vduty6 duty6 0 {vdd}
vduty5 duty5 0 0
vduty4 duty4 0 0
vduty3 duty3 0 0
vduty2 duty2 0 0
vduty1 duty1 0 0
vduty0 duty0 0 0

* corrector into the line's input buffer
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

.option method=trap reltol=1e-5
.control
set results = duty_edges.txt
shell rm -f $results
save v(ref) v(line_ref) v(ref_pair) v(pair_ref)
echo "supply $&vsupply" > $results

* Each run lasts two periods from the operating point with the new code and times the second period's edges,
* after the starving source nodes have seen one full cycle.
foreach rate 150 125
  if $rate eq 150
    let cycle = 6.6667e-9
    let bias_n = $&vcn150
    let bias_p = $&vcp150
  else
    let cycle = 8e-9
    let bias_n = $&vcn125
    let bias_p = $&vcp125
  end
  alterparam period = $&cycle
  reset
  alter vbias_n dc = $&bias_n
  alter vbias_p dc = $&bias_p
  let finish = 0.2e-9 + 1.5 * cycle + 1.2e-9
  let code = 0
  while code < 128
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
    meas tran rise_in when v(ref)=$&vhalf rise=2
    meas tran fall_in when v(ref)=$&vhalf fall=2
    meas tran rise_out when v(line_ref)=$&vhalf rise=2
    meas tran fall_out when v(line_ref)=$&vhalf fall=2
    let rise_delay = rise_out - rise_in
    let fall_delay = fall_out - fall_in
    echo "code $rate $&code $&rise_in $&fall_in $&rise_delay $&fall_delay" >> $results
    if code = 64
      meas tran rise_pair_in when v(ref_pair)=$&vhalf rise=2
      meas tran fall_pair_in when v(ref_pair)=$&vhalf fall=2
      meas tran rise_pair when v(pair_ref)=$&vhalf rise=2
      meas tran fall_pair when v(pair_ref)=$&vhalf fall=2
      let rise_pair_delay = rise_pair - rise_pair_in
      let fall_pair_delay = fall_pair - fall_pair_in
      echo "pair $rate $&rise_pair_in $&fall_pair_in $&rise_pair_delay $&fall_pair_delay" >> $results
      if $rate eq 150
        meas tran rise_time trig v(line_ref) val=0.2*$&vsupply rise=2 targ v(line_ref) val=0.8*$&vsupply rise=2
        meas tran fall_time trig v(line_ref) val=0.8*$&vsupply fall=2 targ v(line_ref) val=0.2*$&vsupply fall=2
        echo "slope $&rise_time $&fall_time" >> $results
        let raised = $&vsupply + 0.01
        alter vcorrector dc = $&raised
        alter vpair dc = $&raised
        tran 5p $&finish
        meas tran rise_in when v(ref)=$&vhalf rise=2
        meas tran fall_in when v(ref)=$&vhalf fall=2
        meas tran rise_out when v(line_ref)=$&vhalf rise=2
        meas tran fall_out when v(line_ref)=$&vhalf fall=2
        meas tran rise_pair_in when v(ref_pair)=$&vhalf rise=2
        meas tran fall_pair_in when v(ref_pair)=$&vhalf fall=2
        meas tran rise_pair when v(pair_ref)=$&vhalf rise=2
        meas tran fall_pair when v(pair_ref)=$&vhalf fall=2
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
    let code = code + 1
  end
end
.endc
