.subckt delay_line ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_b0 tap_b11 tap_b15 tap_b16 tap_b17 sense8 sense16 vcn vcp band2 band1 band0 vdd vss
* The behavioural cell's delay is fitted to the whole transistor line at the run's band, so the tap
* loads, the dummy combiner inputs and the band complements are left out, and sense8 and sense16
* drive nothing.
binput front_in vss v = 0.5*v(vdd)*(1+tanh((v(ref)-0.5*v(vdd))*10))
xcell_front front_in front tap_b_front vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell0 front tap0 tap_b0 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell1 tap0 tap1 tap_b1 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell2 tap1 tap2 tap_b2 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell3 tap2 tap3 tap_b3 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell4 tap3 tap4 tap_b4 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell5 tap4 tap5 tap_b5 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell6 tap5 tap6 tap_b6 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell7 tap6 tap7 tap_b7 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell8 tap7 tap8 tap_b8 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell9 tap8 tap9 tap_b9 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell10 tap9 tap10 tap_b10 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell11 tap10 tap11 tap_b11 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell12 tap11 tap12 tap_b12 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell13 tap12 tap13 tap_b13 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell14 tap13 tap14 tap_b14 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell15 tap14 tap15 tap_b15 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell16 tap15 tap16 tap_b16 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
xcell17 tap16 tap17 tap_b17 vcn vcp band2 band1 band0 band2 band1 band0 vdd vss delay_cell
.ends delay_line
