* The logic's hold register has long since released, so a tie cell holds hold low from the start.
xhold_tie hold vdd_bench 0 sg13g2_tielo
xwire_hold hold 0 cparasitic C=5f

* The reference has been high for several cells' delay, so the input buffers and the front cell rest high.
.nodeset v(xdut.xline.ref_b)=0 v(xdut.xline.front_in)={vdd} v(xdut.xline.front)={vdd} v(xdut.xline.xcell_front_mid)=0
