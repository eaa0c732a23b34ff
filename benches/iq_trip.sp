* window comparator trip points met by vctrl coming down from vdd
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam step={trip_step}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vwide wide 0 0
vcontrol vctrl 0 {vdd}

xbias en ibias_cp ibias_cmp vdd 0 bias
xcomparator vctrl wide ibias_cmp vc_lo vc_hi vdd 0 window_comparator
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=2u m=5
xwire_ibias_cp ibias_cp 0 cparasitic C=5f
xwire_ibias_cmp ibias_cmp 0 cparasitic C=5f
xwire_vc_lo vc_lo 0 cparasitic C=5f
xwire_vc_hi vc_hi 0 cparasitic C=5f

* Each point of the sweep starts from the one before, so the comparator stays on the hysteresis
* branch that vctrl follows coming down from vdd. The sweep stops at the first point past the lower trip.
.control
stop when v(vc_lo) > $&vhalf
dc vcontrol $&vsupply 0 -$&step
meas dc trip_high find v(vctrl) when v(vc_hi)=$&vhalf fall=1
meas dc trip_low find v(vctrl) when v(vc_lo)=$&vhalf rise=1
.endc
