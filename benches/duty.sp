* rivulet-quad duty corrector, high time over every code at both rates

.param edge=80p
.param period=6.6667n
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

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

* code
vduty5 duty5 0 {vdd}
vduty4 duty4 0 0
vduty3 duty3 0 0
vduty2 duty2 0 0
vduty1 duty1 0 0
vduty0 duty0 0 0

* corrector into the line's input buffer
xcorrector ref line_ref duty5 duty4 duty3 duty2 duty1 duty0 vdd_corrector 0 duty_corrector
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

* One rising and one falling edge a run, from the operating point with the new code, since each
* transient of the loop costs most of the bench's time.
foreach rate 150 125
  if $rate eq 150
    let cycle = 6.6667e-9
  else
    let cycle = 8e-9
  end
  alterparam period = $&cycle
  reset
  let finish = 0.2e-9 + cycle / 2 + 1.3e-9
  let code = 0
  while code < 64
    let level5 = $&vsupply * floor(code / 32)
    let level4 = $&vsupply * (floor(code / 16) - 2 * floor(code / 32))
    let level3 = $&vsupply * (floor(code / 8) - 2 * floor(code / 16))
    let level2 = $&vsupply * (floor(code / 4) - 2 * floor(code / 8))
    let level1 = $&vsupply * (floor(code / 2) - 2 * floor(code / 4))
    let level0 = $&vsupply * (code - 2 * floor(code / 2))
    alter vduty5 dc = $&level5
    alter vduty4 dc = $&level4
    alter vduty3 dc = $&level3
    alter vduty2 dc = $&level2
    alter vduty1 dc = $&level1
    alter vduty0 dc = $&level0
    tran 10p $&finish
    meas tran rise_in when v(ref)=$&vhalf rise=1
    meas tran fall_in when v(ref)=$&vhalf fall=1
    meas tran rise_out when v(line_ref)=$&vhalf rise=1
    meas tran fall_out when v(line_ref)=$&vhalf fall=1
    echo "code $rate $&code $&rise_in $&fall_in $&rise_out $&fall_out" >> $results
    if code = 32
      meas tran rise_pair_in when v(ref_pair)=$&vhalf rise=1
      meas tran fall_pair_in when v(ref_pair)=$&vhalf fall=1
      meas tran rise_pair when v(pair_ref)=$&vhalf rise=1
      meas tran fall_pair when v(pair_ref)=$&vhalf fall=1
      echo "pair $rate $&rise_pair_in $&fall_pair_in $&rise_pair $&fall_pair" >> $results
      if $rate eq 150
        meas tran rise_time trig v(line_ref) val=0.2*$&vsupply rise=1 targ v(line_ref) val=0.8*$&vsupply rise=1
        meas tran fall_time trig v(line_ref) val=0.8*$&vsupply fall=1 targ v(line_ref) val=0.2*$&vsupply fall=1
        echo "slope $&rise_time $&fall_time" >> $results
      end
    end
    setplot const
    destroy all
    let code = code + 1
  end
end

* code 32 at 150 MHz with the corrector's and the pair's supplies 10 mV up
let raised = $&vsupply + 0.01
alter vcorrector dc = $&raised
alter vpair dc = $&raised
tran 10p $&finish
meas tran rise_in when v(ref)=$&vhalf rise=1
meas tran fall_in when v(ref)=$&vhalf fall=1
meas tran rise_out when v(line_ref)=$&vhalf rise=1
meas tran fall_out when v(line_ref)=$&vhalf fall=1
meas tran rise_pair_in when v(ref_pair)=$&vhalf rise=1
meas tran fall_pair_in when v(ref_pair)=$&vhalf fall=1
meas tran rise_pair when v(pair_ref)=$&vhalf rise=1
meas tran fall_pair when v(pair_ref)=$&vhalf fall=1
echo "raised $&rise_in $&fall_in $&rise_out $&fall_out $&rise_pair_in $&fall_pair_in $&rise_pair $&fall_pair" >> $results
.endc

.end
