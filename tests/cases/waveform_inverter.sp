kit inverter driven through a kit inverter, written by wrdata
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

vsupply vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} 0.1n 80p 80p 0.5n 1.6n)
xdriver in source vdd 0 sg13g2_inv_2
xdut out in vdd 0 sg13g2_inv_1
xload load out vdd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
tran 25p 1.2n
wrdata waveform_inverter.txt v(in) v(out) i(vsupply)
quit
.endc
.end
