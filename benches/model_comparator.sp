* window comparator trip points met coming down from vdd and going up from vss
.csparam vsupply={vdd}
.csparam vhalf={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* controls
ven en 0 {vdd}
vwide wide 0 0
vforce vctrl 0 {vdd}

* comparator and its bias
xbias en ibias_cp ibias_cmp vdd vss bias
xcomparator vctrl wide ibias_cmp vc_lo vc_hi vdd vss window_comparator
xpump_input ibias_cp ibias_cp vss vss sg13_lv_nmos w=4u l=2u m=5

* estimated wire loads
xwire_vctrl vctrl vss cparasitic C=30f
xwire_ibias_cp ibias_cp vss cparasitic C=5f
xwire_ibias_cmp ibias_cmp vss cparasitic C=5f
xwire_vc_lo vc_lo vss cparasitic C=5f
xwire_vc_hi vc_hi vss cparasitic C=5f

* The comparator takes many nanoseconds to decide, so its trip points come from dc sweeps, each
* point starting from the one before, which keeps the comparator on the branch that vctrl follows.
.control
set results = model_comparator.txt
shell rm -f model_comparator.txt
foreach mode 0 1
  let level = $mode * $&vsupply
  alter vwide dc = $&level
  dc vforce $&vsupply 0 -2m
  meas dc high_fall find v(vctrl) when v(vc_hi)=$&vhalf fall=1
  meas dc low_fall find v(vctrl) when v(vc_lo)=$&vhalf rise=1
  echo "trip $mode down $&high_fall $&low_fall" >> $results
  setplot const
  destroy all
  dc vforce 0 $&vsupply 2m
  meas dc high_rise find v(vctrl) when v(vc_hi)=$&vhalf rise=1
  meas dc low_rise find v(vctrl) when v(vc_lo)=$&vhalf fall=1
  echo "trip $mode up $&high_rise $&low_rise" >> $results
  setplot const
  destroy all
end
alter vwide dc = 0

.endc
