
* supply
vsupply vdd 0 {vdd}

* monitor as the top level places it, driven through 100 ohm
rsource source ref 100
xmonitor ref ref_ok ref_fast vdd 0 ref_monitor
xwire_ref ref 0 cparasitic C=5f
xwire_ok ref_ok 0 cparasitic C=5f

.option klu
.tran 10p {stop} 0 60p
