units internal
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

set output build/layout

# vertical plan in microns
set rail 0.6
set n_top 3.95
set p_bottom 11.65
set height 16.25
set gap 0.5

set row_track [dict create \
    n,nsrc 3.45 n,local1 2.95 n,local2 2.45 \
    p,psrc 12.15 p,local1 12.65 p,local2 13.15]

# Each node has a metal3 track near each row, the A node's closer at the p row and the B node's at
# the n row. They keep clear of the metal2 bias and band tracks, whose coupling would load them, and
# the band mirrors about its middle so that both nodes see the same distances to psrc and nsrc.
set gate_track [dict create \
    n,B 4.5 n,A 5.1 vcn 5.8 band2 6.3 band1 6.8 band0 7.3 combiner 7.8 \
    band_b2 8.3 band_b1 8.8 band_b0 9.3 vcp 9.8 p,B 10.5 p,A 11.1]

proc internal {x} {
    return [expr {int(round($x / 0.005))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x1 y1 x2 y2 {port 1}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# device cells, made once for each size
set devices [dict create]

proc device_cell {type w l nf} {
    global devices
    set key "$type $w $l $nf"
    if {![dict exists $devices $key]} {
        if {$type eq "pmos"} {set top 0; set bottom 1} else {set top 1; set bottom 0}
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type generated w $w l $l nf $nf guard 0 \
            topc $top botc $bottom viagate 0 viasrc 0 viadrn 0 conn_gates 1 doports 0
        dict set devices $key [instance list celldef generated]
        select cell generated
        delete
    }
    return [dict get $devices $key]
}

# connection points, gathered per net and track and drawn once a cell is complete
proc reset_wiring {} {
    global points joints
    set points [dict create]
    set joints [dict create]
}

proc touch {layer y net x} {
    global points
    dict lappend points "$layer $y $net" $x
}

# Narrow devices come with wider contact ends, which move their contacts and gate pad out.
proc geometry {w l} {
    if {$w < 0.3} {
        return [list [expr {$l + 0.44}] 0.135 0.295]
    }
    return [list [expr {$l + 0.38}] 0.095 0.22]
}

proc half_width {w l nf} {
    lassign [geometry $w $l] pitch
    return [expr {$nf * $pitch / 2.0 + 0.15}]
}

# Place one device centred at x with its channel-side edge on the row line, and wire its strips
# and gate. Strips on a supply go to the rail in metal1, others through a metal2 stub to a metal3
# track over the row, and the gate in metal1 to its track in the band.
proc device {type w l nf x strips gate {gate_x ""}} {
    global n_top p_bottom rail height
    lassign [geometry $w $l] pitch shift pad
    set cell [device_cell $type $w $l $nf]
    if {$type eq "pmos"} {
        set row p
        set origin [expr {$p_bottom + $w / 2.0 - $shift}]
        set centre [expr {$p_bottom + $w / 2.0}]
        set pad_y [expr {$p_bottom - $pad}]
        set supply vdd
        set rail_y [expr {$height - $rail / 2.0}]
        set sense -1
    } else {
        set row n
        set origin [expr {$n_top - $w / 2.0 + $shift}]
        set centre [expr {$n_top - $w / 2.0}]
        set pad_y [expr {$n_top + $pad}]
        set supply vss
        set rail_y [expr {$rail / 2.0}]
        set sense 1
    }
    box values [internal $x] [internal $origin] [internal $x] [internal $origin]
    getcell $cell child 0 0

    set index 0
    foreach net $strips {
        set sx [expr {$x + ($index - $nf / 2.0) * $pitch}]
        if {$net eq $supply} {
            rect metal1 [expr {$sx - 0.13}] $centre [expr {$sx + 0.13}] $rail_y
        } else {
            # A narrow device's contact pad is under the metal1 area rule, so it grows away from the gate.
            if {$w < 1} {
                rect metal1 [expr {$sx - 0.15}] [expr {$centre - 0.105}] [expr {$sx + 0.15}] [expr {$centre + 0.105}]
                rect metal1 [expr {$sx - 0.15}] $centre [expr {$sx + 0.15}] [expr {$centre + $sense * -0.3}]
            }
            set y [row_y $row $net]
            via via1 $sx $centre
            set low [expr {min($centre - 0.145, $y - 0.145)}]
            set high [expr {max($centre + 0.145, $y + 0.145)}]
            if {$high - $low < 0.72} {
                if {$sense > 0} {set low [expr {$high - 0.72}]} else {set high [expr {$low + 0.72}]}
            }
            rect metal2 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] $high
            via via2 $sx $y
            touch metal3 $y $net $sx
        }
        incr index
    }

    if {$gate eq "vss"} {
        set sx [expr {$x - $nf / 2.0 * $pitch}]
        rect metal1 [expr {$sx - 0.13}] $centre [expr {$sx + 0.13}] [expr {$pad_y + $sense * 0.08}]
        return
    }
    # An even count of fingers has a strip at its centre, so the gate is reached at the next finger.
    if {$gate_x eq ""} {
        set gate_x [expr {$nf % 2 ? $x : $x - $pitch / 2.0}]
    }
    set y [gate_y $row $gate]
    set layer [gate_layer $gate]
    rect metal1 [expr {$gate_x - 0.125}] $pad_y [expr {$gate_x + 0.125}] [expr {$y + $sense * 0.145}]
    via via1 $gate_x $y
    if {$layer eq "metal3"} {
        rect metal2 [expr {$gate_x - 0.1}] [expr {$y - 0.36}] [expr {$gate_x + 0.1}] [expr {$y + 0.36}]
        via via2 $gate_x $y
    }
    touch $layer $y $gate $gate_x
}

proc gate_layer {net} {
    global nodes
    return [expr {[dict exists $nodes $net] ? "metal3" : "metal2"}]
}

proc gate_y {row net} {
    global gate_track nodes
    if {[dict exists $gate_track $net]} {
        return [dict get $gate_track $net]
    }
    if {[dict exists $nodes $net]} {
        return [dict get $gate_track $row,[dict get $nodes $net]]
    }
    return [dict get $gate_track combiner]
}

# Local nets share the first track over each row, each over its own stretch.
proc row_y {row net} {
    global row_track
    if {[dict exists $row_track $row,$net]} {
        return [dict get $row_track $row,$net]
    }
    return [dict get $row_track $row,local1]
}

# A joint is a metal4 line across the band that ties a net's tracks together at x.
proc joint {net x tracks} {
    global joints
    dict set joints $net $x
    set low 1e9
    set high -1e9
    foreach {layer y} $tracks {
        if {$layer eq "metal3"} {
            via via3 $x $y
        } else {
            via via2 $x $y
            via via3 $x $y
            rect metal3 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]
        }
        touch $layer $y $net $x
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect metal4 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}]
}

# Draw every gathered track segment, at least 0.72 um long for the metal area rule.
proc draw_tracks {{edges {}}} {
    global points
    dict for {key xs} $points {
        lassign $key layer y net
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {[dict exists $edges "$layer $y $net"]} {
            lassign [dict get $edges "$layer $y $net"] left right
            if {$left ne ""} {set low $left}
            if {$right ne ""} {set high $right}
        }
        if {$high - $low < 0.72} {
            set high [expr {$low + 0.72}]
        }
        rect $layer $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
    }
}

proc node_joint {net x} {
    joint $net $x [list metal3 [row_y p $net] metal3 [gate_y p $net] \
        metal3 [gate_y n $net] metal3 [row_y n $net]]
}

proc input_joint {net x} {
    joint $net $x [list metal3 [gate_y p $net] metal3 [gate_y n $net]]
}

proc row_joint {net x} {
    joint $net $x [list metal3 [row_y p $net] metal3 [row_y n $net]]
}

# the combiner's input inverter and its buffer on a node, from the left edge x
proc combiner {x node input buffered} {
    global gap
    set half [half_width 2.35 0.16 1]
    set centre [expr {$x + $half}]
    device pmos 2.35 0.16 1 $centre [list vdd $input] $node
    device nmos 0.75 0.16 1 $centre [list vss $input] $node
    set drain [expr {$centre + 0.27}]
    joint $input [expr {$drain + 0.25}] [list metal3 [row_y p $input] \
        metal2 [gate_y p $input] metal3 [row_y n $input]]
    set x [expr {$centre + $half + $gap}]
    set half [half_width 3.375 0.13 2]
    set centre [expr {$x + $half}]
    device pmos 3.375 0.13 2 $centre [list vdd $buffered vdd] $input
    device nmos 1.125 0.13 2 $centre [list vss $buffered vss] $input
    row_joint $buffered [expr {$centre + 0.25}]
    return [expr {$centre + $half + $gap}]
}

# One stage: its inverter, the tap inverter on its node, the combiner slot, the load bank
# and half of the shared starving devices. Both stages of a cell are drawn by this.
proc stage {x input node tap combiner_nets} {
    global gap
    input_joint $input [expr {$x + 0.3}]
    set x [expr {$x + 0.8}]

    # inverter
    set half [half_width 3 0.13 2]
    set centre [expr {$x + $half}]
    device pmos 3 0.13 2 $centre [list psrc $node psrc] $input
    device nmos 1.5 0.13 2 $centre [list nsrc $node nsrc] $input
    node_joint $node [expr {$centre + 0.25}]
    set x [expr {$centre + $half + $gap}]

    # tap inverter
    set half [half_width 1 0.13 1]
    set centre [expr {$x + $half}]
    device pmos 1 0.13 1 $centre [list vdd $tap] $node
    device nmos 0.5 0.13 1 $centre [list vss $tap] $node
    row_joint $tap [expr {$centre + 0.255 + 0.25}]
    set x [expr {$centre + $half + $gap}]

    # combiner slot, filled in the first stage and left for the line's dummy in the second
    set slot $x
    if {$combiner_nets ne ""} {
        set x [combiner $x $node {*}$combiner_nets]
    } else {
        set x [expr {$x + 2 * [half_width 2.35 0.16 1] + 2 * [half_width 3.375 0.13 2] + 2 * $gap}]
    }

    # load bank, bit by bit
    foreach bit {0 1 2} {
        set units [expr {1 << $bit}]
        set load_n load_n${bit}_$node
        set load_p load_p${bit}_$node
        set capacitor [half_width 0.3 0.8 $units]
        set switch [half_width 0.3 0.13 $units]
        set hold [half_width 0.15 0.13 1]
        set centre [expr {$x + $capacitor}]
        device pmos 0.3 0.8 $units $centre [lrepeat [expr {$units + 1}] $load_p] $node
        device nmos 0.3 0.8 $units $centre [lrepeat [expr {$units + 1}] $load_n] $node
        set after [expr {$x + 2 * $capacitor + $gap}]
        set strips_p {}
        set strips_n {}
        for {set i 0} {$i <= $units} {incr i} {
            lappend strips_p [expr {$i % 2 ? $load_p : "vdd"}]
            lappend strips_n [expr {$i % 2 ? $load_n : "vss"}]
        }
        # Each switch meets its band line where the other row's hold device on that line does,
        # so that the two share one via.
        set hold_n [expr {$after + $hold}]
        set hold_p [expr {$after + 2 * $switch + $gap + $hold}]
        device pmos 0.3 0.13 $units [expr {$after + $switch}] $strips_p band_b$bit $hold_n
        device pmos 0.15 0.13 1 $hold_p [list vdd $load_n] band$bit
        device nmos 0.15 0.13 1 $hold_n [list vss $load_p] band_b$bit
        device nmos 0.3 0.13 $units [expr {$after + 2 * $hold + $gap + $switch}] $strips_n band$bit $hold_p
        row_joint $load_p [expr {$after + $hold + 0.285 + 0.25}]
        row_joint $load_n [expr {$after + 2 * $switch + $gap + $hold + 0.285 + 0.25}]
        set x [expr {$after + 2 * $switch + $gap + 2 * $hold + $gap}]
    }

    # half of the starving devices; the off device pads nsrc as psrc is loaded
    set wide [half_width 3 0.26 4]
    set narrow [half_width 2 0.26 2]
    set width [expr {max(2 * $wide, 4 * $narrow + $gap)}]
    device pmos 3 0.26 4 [expr {$x + $width / 2.0}] {vdd psrc vdd psrc vdd} vcp
    device nmos 2 0.26 2 [expr {$x + $narrow}] {vss nsrc vss} vcn
    device nmos 2.75 0.26 2 [expr {$x + $width - $narrow}] {vss nsrc vss} vss
    return [list $slot [expr {$x + $width + $gap}]]
}

# A bit's two loads run side by side over both rows, so one of them takes the second track.
foreach node {mid out} {
    foreach bit {0 1 2} {
        dict set row_track n,load_p${bit}_$node [dict get $row_track n,local2]
        dict set row_track p,load_n${bit}_$node [dict get $row_track p,local2]
    }
}

proc supplies {width} {
    global rail height p_bottom
    rect metal1 0 0 $width $rail
    rect psd 0.3 0.15 [expr {$width - 0.3}] [expr {$rail - 0.15}]
    rect psc 0.37 0.22 [expr {$width - 0.37}] [expr {$rail - 0.22}]
    rect nwell 0 [expr {$p_bottom - 0.45}] $width [expr {$height + 0.1}]
    rect metal1 0 [expr {$height - $rail}] $width $height
    rect nsd 0.3 [expr {$height - $rail + 0.15}] [expr {$width - 0.3}] [expr {$height - 0.15}]
    rect nsc 0.37 [expr {$height - $rail + 0.22}] [expr {$width - 0.37}] [expr {$height - 0.22}]
}

# delay cell
load delay_cell
set nodes [dict create in B mid A out B]
reset_wiring
set tile [lindex [stage 0 in mid balance_tap {balance_combiner balance_buffered}] 1]
lassign [stage $tile mid out tap_b {}] slot cell_width
set tap_x [dict get $joints tap_b]
supplies $cell_width
set globals {vcn vcp band2 band1 band0 band_b2 band_b1 band_b0}
set edges [dict create]
foreach row {p n} {
    dict set edges "metal3 [gate_y $row in] in" {0 {}}
    dict set edges "metal3 [gate_y $row out] out" [list {} $cell_width]
}
foreach net $globals {
    set y [dict get $gate_track $net]
    touch metal2 $y $net 0
    dict set edges "metal2 $y $net" [list 0 $cell_width]
}
draw_tracks $edges

# ports
foreach net $globals {
    set y [dict get $gate_track $net]
    port_label $net metal2 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}]
}
set y [gate_y p in]
port_label in metal3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
port_label out metal3 [expr {$cell_width - 0.2}] [expr {$y - 0.1}] $cell_width [expr {$y + 0.1}]
set y [row_y n tap_b]
port_label tap_b metal4 [expr {$tap_x - 0.1}] [expr {$y - 0.1}] [expr {$tap_x + 0.1}] [expr {$y + 0.1}]
port_label vdd metal1 0 [expr {$height - $rail}] 0.4 $height
port_label vss metal1 0 0 0.4 $rail

gds write $output/delay_cell.gds

# the dummy combiner input, drawn where the second stage leaves its slot
load combiner_load
set nodes [dict create out B]
reset_wiring
combiner $slot out dummy_input dummy_buffered
set sense_x [dict get $joints dummy_buffered]
draw_tracks

# line plan: the lower row runs from cell 11 to the dummy, then the input buffer, the front cell
# and cell 0; the upper row, turned half round with its vdd rail against the lower row's, runs back
# from cell 1 to cell 10
load delay_line
set W $cell_width
set H $height
set left 10.7
set buffer_gap 4.3
set right [expr {$left + 10 * $W + $buffer_gap}]
set upper [expr {2 * $H}]
set stdcell 1.44
set stdcell_y [expr {$rail / 2.0}]

proc place {cell name x y {orient ""}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# Where a point of a cell lands in the line, for each of its places.
proc point {cell x y} {
    global placed
    lassign [dict get $placed $cell] cx cy turned
    if {$turned} {
        return [list [expr {$cx - $x}] [expr {$cy - $y}]]
    }
    return [list [expr {$cx + $x}] [expr {$cy + $y}]]
}

set placed [dict create]
set lower {11 12 13 14 15 16 17 dummy}
set column 0
foreach cell $lower {
    dict set placed $cell [list [expr {$left + $column * $W}] 0 0]
    incr column
}
dict set placed front [list [expr {$left + 8 * $W + $buffer_gap}] 0 0]
dict set placed 0 [list [expr {$left + 9 * $W + $buffer_gap}] 0 0]
for {set cell 1} {$cell <= 10} {incr cell} {
    dict set placed $cell [list [expr {$right - ($cell - 1) * $W}] $upper 1]
}
dict for {cell where} $placed {
    lassign $where x y turned
    set name [expr {[string is integer $cell] ? "xcell$cell" : "xcell_$cell"}]
    if {$turned} {
        place delay_cell $name $x $y 180
    } else {
        place delay_cell $name $x $y
    }
    if {$cell eq "front" || ([string is integer $cell] && $cell >= 8)} {
        if {$turned} {
            place combiner_load x${name}_combiner $x $y 180
        } else {
            place combiner_load x${name}_combiner $x $y
        }
    }
}

# rails and wells over the margins and the buffer gap
rect metal1 0 0 [expr {$right + 2.5}] $rail
rect metal1 0 [expr {$H - $rail}] [expr {$right + 2.5}] [expr {$H + $rail}]
rect metal1 0 [expr {$upper - $rail}] [expr {$right + 2.5}] $upper
set gap_left [expr {$left + 8 * $W}]
set gap_right [expr {$gap_left + $buffer_gap}]
rect nwell $gap_left [expr {$p_bottom - 0.45}] $gap_right [expr {$H + 0.1}]
foreach net $globals {
    set y [dict get $gate_track $net]
    rect metal2 $gap_left [expr {$y - 0.1}] $gap_right [expr {$y + 0.1}]
}

# vss straps at both ends, in metal3 across the shared vdd rail
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
}
foreach x [list 0.5 [expr {$right + 1.5}]] {
    stack $x [expr {$rail / 2.0}]
    stack $x [expr {$upper - $rail / 2.0}]
    rect metal3 [expr {$x - 0.1}] [expr {$rail / 2.0 - 0.145}] [expr {$x + 0.1}] [expr {$upper - $rail / 2.0 + 0.145}]
}

# Standard cells sit on the vss rail; a metal1 strap over their own vdd strap reaches the vdd rail.
proc inverter {name x} {
    global stdcell_y H rail
    place sg13g2_inv_1 $name $x $stdcell_y
    rect metal1 [expr {$x + 0.33}] [expr {$stdcell_y + 3.7}] [expr {$x + 0.59}] [expr {$H - $rail / 2.0}]
}

# input buffer in the gap before the front cell
set buffer_a [expr {$gap_left + 0.7}]
set buffer_b [expr {$buffer_a + $stdcell}]
inverter xinput_a $buffer_a
inverter xinput_b $buffer_b
rect metal1 [expr {$buffer_a + 0.9}] [expr {$stdcell_y + 1.55}] [expr {$buffer_b + 0.5}] [expr {$stdcell_y + 1.8}]
port_label ref metal1 [expr {$buffer_a + 0.31}] [expr {$stdcell_y + 1.52}] [expr {$buffer_a + 0.625}] [expr {$stdcell_y + 1.85}]
set x [expr {$buffer_b + 0.97}]
set y_in [dict get $gate_track n,B]
via via1 $x [expr {$stdcell_y + 2.9}]
via via2 $x $y_in
rect metal2 [expr {$x - 0.1}] [expr {$stdcell_y + 2.755}] [expr {$x + 0.1}] [expr {$y_in + 0.145}]
rect metal3 [expr {$x - 0.145}] [expr {$y_in - 0.1}] $gap_right [expr {$y_in + 0.1}]

# Both folds and every line from the lower row to the upper one are metal3 in the margins, on
# tracks that the rows carry out to them.
proc fold {net x track_x y_lower y_upper upper_x} {
    set end [expr {$track_x > $x ? $x - 0.145 : $x + 0.145}]
    rect metal2 $end [expr {$y_lower - 0.1}] $track_x [expr {$y_lower + 0.1}]
    rect metal2 $end [expr {$y_upper - 0.1}] $upper_x [expr {$y_upper + 0.1}]
    via via2 $x $y_lower
    via via2 $x $y_upper
    rect metal3 [expr {$x - 0.1}] [expr {min($y_lower, $y_upper) - 0.145}] [expr {$x + 0.1}] [expr {max($y_lower, $y_upper) + 0.145}]
}
# The taps' tracks are metal3 already, so their folds turn in metal3.
proc node_fold {x track_x y_lower y_upper upper_x} {
    set end [expr {$track_x > $x ? $x - 0.1 : $x + 0.1}]
    rect metal3 $end [expr {$y_lower - 0.1}] $track_x [expr {$y_lower + 0.1}]
    rect metal3 $end [expr {$y_upper - 0.1}] $upper_x [expr {$y_upper + 0.1}]
    rect metal3 [expr {$x - 0.1}] [expr {$y_lower - 0.1}] [expr {$x + 0.1}] [expr {$y_upper + 0.1}]
}
set y_node [dict get $gate_track p,B]
node_fold [expr {$left - 0.5}] $left $y_node [expr {$upper - $y_node}] [expr {$left + $buffer_gap}]
node_fold [expr {$right + 0.5}] $right $y_node [expr {$upper - $y_node}] $right

# band complements; each of their pins climbs in metal2 to a metal3 jog that runs right to its
# net's line, and a line further left takes a higher jog so that no jog crosses a line
set lines {vcn vcp band0 band1 band2 band_b0 band_b1 band_b2}
set jogs [dict create band0 0.8 band1 1.3 band2 1.8 band_b0 2.3 band_b1 2.8 band_b2 3.3]
set index 0
foreach net $lines {
    set x [expr {$left - 1.0 - 0.5 * $index}]
    set y [dict get $gate_track $net]
    set low $y
    if {[dict exists $jogs $net]} {
        set low [dict get $jogs $net]
    }
    fold $net $x $left $y [expr {$upper - $y}] [expr {$left + $buffer_gap}]
    rect metal3 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] $y
    dict set line_x $net $x
    incr index
}
set x 1.2
foreach bit {2 1 0} {
    inverter xband_b$bit $x
    set input_x [expr {$x + 0.4675}]
    set output_x [expr {$x + 0.97}]
    set input_y [expr {$stdcell_y + 1.685}]
    set jog [dict get $jogs band$bit]
    via via1 $input_x $input_y
    via via2 $input_x $jog
    set low [expr {min($input_y, $jog) - 0.145}]
    set high [expr {max($input_y, $jog) + 0.145}]
    if {$high - $low < 0.72} {set high [expr {$low + 0.72}]}
    rect metal2 [expr {$input_x - 0.1}] $low [expr {$input_x + 0.1}] $high
    rect metal3 [expr {$input_x - 0.145}] [expr {$jog - 0.1}] [dict get $line_x band$bit] [expr {$jog + 0.1}]
    set jog [dict get $jogs band_b$bit]
    stack $output_x $jog
    rect metal3 [expr {$output_x - 0.145}] [expr {$jog - 0.1}] [dict get $line_x band_b$bit] [expr {$jog + 0.1}]
    set x [expr {$x + $stdcell}]
}

# ports, and labels on the inner taps that the benches probe
foreach net {vcn vcp band2 band1 band0} {
    set x [dict get $line_x $net]
    set y [dict get $gate_track $net]
    port_label $net metal2 [expr {$x + 0.2}] [expr {$y - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.1}]
}
port_label vdd metal1 0 [expr {$H - $rail}] 0.4 $H
port_label vss metal1 0 0 0.4 $rail
for {set cell 0} {$cell <= 17} {incr cell} {
    lassign [point $cell [expr {$W - 0.4}] $y_node] x y
    port_label tap$cell metal3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}] [expr {$cell < 8}]
}
foreach cell {0 11 15 16 17} {
    lassign [point $cell $tap_x [row_y n tap_b]] x y
    port_label tap_b$cell metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# sense ports at the dummy buffers
foreach cell {8 16} {
    lassign [point $cell $sense_x [row_y n dummy_buffered]] x y
    port_label sense$cell metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

gds write $output/delay_line.gds
quit -noprompt
