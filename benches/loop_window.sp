* window comparator trip points and loop filter capacitance, for the loop bench
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vnarrow narrow 0 0
vwide wide 0 {vdd}
vcontrol vctrl 0 {vdd}

* one bias for each comparator, as in the macro
xbias_search en ibias_cp_search ibias_search vdd 0 bias
xbias_track en ibias_cp_track ibias_track vdd 0 bias
xpump_input_search ibias_cp_search ibias_cp_search 0 0 sg13_lv_nmos w=4u l=2u m=5
xpump_input_track ibias_cp_track ibias_cp_track 0 0 sg13_lv_nmos w=4u l=2u m=5
xsearch vctrl narrow ibias_search lo_search hi_search vdd 0 window_comparator
xtrack vctrl wide ibias_track lo_track hi_track vdd 0 window_comparator
xwire_lo_search lo_search 0 cparasitic C=5f
xwire_hi_search hi_search 0 cparasitic C=5f
xwire_lo_track lo_track 0 cparasitic C=5f
xwire_hi_track hi_track 0 cparasitic C=5f

* filter on its own, with its estimated wire load left out
vfilter filter 0 dc {vdd/2} ac 1
xfilter filter 0 loop_filter

* Each sweep point starts from the one before, which keeps the comparators on the hysteresis
* branch that vctrl follows coming down from vdd.
.control
dc vcontrol $&vsupply 0 -0.5m
meas dc vh find v(vctrl) when v(hi_search)=$&vhalf fall=1
meas dc vl find v(vctrl) when v(lo_search)=$&vhalf rise=1
meas dc vmax find v(vctrl) when v(hi_track)=$&vhalf fall=1
meas dc vmin find v(vctrl) when v(lo_track)=$&vhalf rise=1
ac lin 1 1meg 1meg
let filter_capacitance = abs(imag(i(vfilter))) / (2 * pi * 1e6)
print filter_capacitance
.endc
