# A failed run must not leave the last good GDS behind
file delete -force trim_dac.mag trim_dac.gds
load trim_dac_draw
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}

# Straight wires of a given width along x or along y
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# UNIT DEVICES
# The gate contact strips are shortened to 80% so that they clear the VSS rail.
# Offsets take the gate centre to the lower left corner of each variant's bounding box.
set unit_keys {w 0.42 l 13 nf 1 guard 0 viasrc 0 viadrn 0 polycov 80 viagate 80}
set variant_keys [dict create plain {topc 0 botc 0} top {topc 1 botc 0} bottom {topc 0 botc 1}]
set variant_offset [dict create plain 0.34 top 0.34 bottom 0.65]

proc unit {name variant x y} {
    global unit_keys variant_keys variant_offset
    set lower [expr {$y - [dict get $variant_offset $variant]}]
    box [format %.3fum [expr {$x - 6.79}]] [format %.3fum $lower] [format %.3fum [expr {$x - 6.79}]] [format %.3fum $lower]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$unit_keys {*}[dict get $variant_keys $variant]
}

# Guarded devices of the switch row, placed by the centre of the gate. The generator puts
# the centre lines of the guard ring, half_x and half_y from the gate centre, on the box.
proc guarded {name model width length half_x half_y x y} {
    box [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]] [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $width l $length nf 1 guard 1 topc 1 botc 1
}

# ARRAY GEOMETRY
# Columns 0 and 5 are dummy columns. The active columns 1 to 4 hold 16 unit rows each.
set pitch 14.6
set step 0.69
set step_break 0.9
set step_contact 1.2
set first_column 8.5
set array_base 15.6

proc column_x {column} {
    global first_column pitch
    expr {$first_column + $column * $pitch}
}

# Gate centres of one column: bottom dummy group, unit rows 0 to 15, top dummy group.
# The unit gates of a column share one poly strip on NBIAS. The spare position must be a
# dummy with its gate on VSS, because LVS drops only a device whose gate, drain and source
# share a net, so rows 0 and 1 are set apart by a poly break pitch in every column and the
# spare joins the bottom dummies without moving any row.
set bottom_group {}
for {set device 0} {$device < 3} {incr device} {
    lappend bottom_group [expr {$array_base + $device * $step}]
}
set row_y {}
set y [expr {[lindex $bottom_group end] + $step_break}]
for {set row 0} {$row < 16} {incr row} {
    set devices {}
    for {set device 0} {$device < 3} {incr device} {
        lappend devices $y
        set y [expr {$y + $step}]
    }
    lappend row_y $devices
    if {$row == 0} {
        set y [expr {[lindex $devices end] + $step_break}]
    }
}
set top_active [lindex $row_y end end]
set top_group {}
for {set device 0} {$device < 3} {incr device} {
    lappend top_group [expr {$top_active + $step_contact + $device * $step}]
}
set ring_bottom [expr {$array_base - 1.0}]
set ring_top [expr {[lindex $top_group end] + 1.0}]
set nbias_y [expr {$top_active + 0.485}]

# PLACEMENT OF BITS
# Positions pair up through the centre of the active area. Pairs are sorted by distance
# from the centre and handed out from bit 5 down, so bit 5 takes the middle and the lower
# bits surround it. The last pair holds bit 0 and the spare, and the spare goes to row 0,
# next to the bottom dummies.
set row_pitch [expr {3 * $step}]
set pairs {}
for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 16} {incr row} {
        set mirror_column [expr {3 - $column}]
        set mirror_row [expr {15 - $row}]
        if {$column * 16 + $row > $mirror_column * 16 + $mirror_row} continue
        set distance [expr {hypot(($column - 1.5) * $pitch, ($row - 7.5) * $row_pitch)}]
        lappend pairs [list [format %09.3f $distance] $column $row $mirror_column $mirror_row]
    }
}
set pairs [lsort -index 0 $pairs]
set bit_of [dict create]
set index 0
foreach bit {5 4 3 2 1} {
    for {set count 0} {$count < (1 << $bit) / 2} {incr count} {
        lassign [lindex $pairs $index] distance column row mirror_column mirror_row
        dict set bit_of $column,$row $bit
        dict set bit_of $mirror_column,$mirror_row $bit
        incr index
    }
}
lassign [lindex $pairs $index] distance column row mirror_column mirror_row
if {$row == 0} {
    dict set bit_of $column,$row spare
    dict set bit_of $mirror_column,$mirror_row 0
} else {
    dict set bit_of $column,$row 0
    dict set bit_of $mirror_column,$mirror_row spare
}

# Bus offsets from the column centre
set bus_offset [dict create 5 0.0 4 0.0 3 -1.0 2 1.0 1 -2.0 0 2.0]

# SWITCH ROW AND CHANNEL HEIGHTS
set row_y_switch 4.0
set vin_y 0.8
set vss_y 1.4
set trim_link_y 2.0
set trim_n_y 6.0
set trim_p_y 6.6
set d1_y 7.2
set o1_y 7.8
set sink_up_y 8.4
proc track_y {bit} {expr {9.2 + 0.9 * $bit}}

set left_edge 0.5
set right_edge [expr {[column_x 5] + 7.8}]

# COLUMNS OF UNITS
set bus_top [dict create]
for {set column 0} {$column < 6} {incr column} {
    set x [column_x $column]
    set active [expr {$column >= 1 && $column <= 4}]

    # devices and poly islands: bottom dummies, unit rows, top dummies
    set islands {}
    set island {}
    foreach y $bottom_group {lappend island $y}
    set units {}
    for {set row 0} {$row < 16} {incr row} {
        set what dummy
        if {$active} {set what [dict get $bit_of [expr {$column - 1}],$row]}
        if {$row == 0} {
            if {$what eq "spare"} {
                foreach y [lindex $row_y 0] {lappend island $y}
                lappend islands [list dummy $island]
                set island {}
                continue
            }
            lappend islands [list dummy $island]
            set island {}
        }
        foreach y [lindex $row_y $row] {lappend island $y}
        lappend units [list $row $what]
    }
    lappend islands [list [expr {$active ? "nbias" : "dummy"}] $island]
    lappend islands [list dummy $top_group]

    set count 0
    foreach entry $islands {
        lassign $entry kind ys
        set last [expr {[llength $ys] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            set y [lindex $ys $index]
            set variant plain
            if {$index == $last && [lindex $ys 0] != [lindex $bottom_group 0]} {set variant top}
            if {$index == 0 && [lindex $ys 0] == [lindex $bottom_group 0]} {set variant bottom}
            unit c${column}_d$count $variant $x $y
            incr count
            if {$index < $last} {
                rect poly [expr {$x - 6.5}] [expr {$y + 0.3}] [expr {$x + 6.5}] [expr {[lindex $ys [expr {$index + 1}]] - 0.3}]
            }
        }

        # dummy islands: every pad and the gate on VSS
        if {$kind eq "dummy"} {
            set low [lindex $ys 0]
            set high [lindex $ys end]
            foreach y $ys {mcon [expr {$x - 6.645}] $y}
            if {$low == [lindex $bottom_group 0]} {
                set strip [expr {$low - 0.485}]
                rect locali [expr {$x + 5.0}] [expr {$strip - 0.085}] [expr {$x + 6.73}] [expr {$strip + 0.085}]
                rect locali [expr {$x + 6.56}] [expr {$strip - 0.085}] [expr {$x + 6.73}] [expr {$high + 0.23}]
            } else {
                set strip [expr {$high + 0.485}]
                rect locali [expr {$x + 6.56}] [expr {$low - 0.23}] [expr {$x + 6.73}] [expr {$strip + 0.085}]
                rect locali [expr {$x + 5.0}] [expr {$strip - 0.085}] [expr {$x + 6.73}] [expr {$strip + 0.085}]
            }
            rect metal1 [expr {$x - 6.6}] [expr {$strip - 0.115}] [expr {$x - 5.0}] [expr {$strip + 0.115}]
        }
    }

    # VSS rail over the column's substrate tap and the left pads
    rect psubdiff [expr {$x - 7.36}] [expr {$ring_bottom - 0.205}] [expr {$x - 7.19}] [expr {$ring_top + 0.205}]
    rect locali [expr {$x - 7.36}] [expr {$ring_bottom - 0.165}] [expr {$x - 7.19}] [expr {$ring_top + 0.165}]
    rect psubdiffcont [expr {$x - 7.36}] [expr {$ring_bottom - 0.085}] [expr {$x - 7.19}] [expr {$ring_top + 0.085}]
    rect viali [expr {$x - 7.36}] [expr {$ring_bottom - 0.085}] [expr {$x - 7.19}] [expr {$ring_top + 0.085}]
    rect metal1 [expr {$x - 7.42}] [expr {$ring_bottom - 0.145}] [expr {$x - 6.5}] [expr {$ring_top + 0.145}]

    # unit stacks: VSS on the left pad of the lowest device, SINKk on the right pad of the highest
    foreach entry $units {
        lassign $entry row bit
        if {$bit eq "dummy"} continue
        lassign [lindex $row_y $row] y0 y1 y2
        mcon [expr {$x - 6.645}] $y0
        rect locali [expr {$x - 6.73}] [expr {$y1 - 0.23}] [expr {$x - 6.56}] [expr {$y2 + 0.23}]
        rect locali [expr {$x + 6.56}] [expr {$y0 - 0.23}] [expr {$x + 6.73}] [expr {$y1 + 0.23}]
        mcon [expr {$x + 6.645}] $y2
        set bus_x [expr {$x + [dict get $bus_offset $bit]}]
        rect metal1 [expr {$bus_x - 0.16}] [expr {$y2 - 0.145}] [expr {$x + 6.76}] [expr {$y2 + 0.145}]
        via1 $bus_x $y2
        if {![dict exists $bus_top $column,$bit] || [dict get $bus_top $column,$bit] < $y2} {
            dict set bus_top $column,$bit $y2
        }
    }

    # NBIAS contact of the unit gates
    if {$active} {via1 $x $nbias_y}
}

# right edge of the array: pads of the last dummy column, tap and rail
set x [column_x 5]
foreach ys [concat [list $bottom_group] $row_y [list $top_group]] {
    foreach y $ys {mcon [expr {$x + 6.645}] $y}
}
rect psubdiff [expr {$x + 7.19}] [expr {$ring_bottom - 0.205}] [expr {$x + 7.36}] [expr {$ring_top + 0.205}]
rect locali [expr {$x + 7.19}] [expr {$ring_bottom - 0.165}] [expr {$x + 7.36}] [expr {$ring_top + 0.165}]
rect psubdiffcont [expr {$x + 7.19}] [expr {$ring_bottom - 0.085}] [expr {$x + 7.36}] [expr {$ring_top + 0.085}]
rect viali [expr {$x + 7.19}] [expr {$ring_bottom - 0.085}] [expr {$x + 7.36}] [expr {$ring_top + 0.085}]
rect metal1 [expr {$x + 6.5}] [expr {$ring_bottom - 0.145}] [expr {$x + 7.42}] [expr {$ring_top + 0.145}]

# tap ring, bottom and top
set ring_left [expr {[column_x 0] - 7.36}]
set ring_right [expr {[column_x 5] + 7.36}]
foreach y [list $ring_bottom $ring_top] {
    rect psubdiff [expr {$ring_left - 0.12}] [expr {$y - 0.085}] [expr {$ring_right + 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$ring_left - 0.08}] [expr {$y - 0.085}] [expr {$ring_right + 0.08}] [expr {$y + 0.085}]
    rect psubdiffcont $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect viali $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect metal1 [expr {$ring_left - 0.06}] [expr {$y - 0.145}] [expr {$ring_right + 0.06}] [expr {$y + 0.145}]
}

# NBIAS line across the active columns, out to the left edge
hwire metal2 $left_edge [expr {[column_x 4] + 0.16}] $nbias_y 0.32

# SWITCH ROW
# One slice a bit under each column: code inverters, the D1 switch and the O1 switch.
set slice_n1 -6.0
set slice_p1 -3.6
set slice_p2 -1.4
set slice_n2 1.0
set slice_sd 3.4
set slice_so 5.95
set sink_x [expr {($slice_sd + $slice_so) / 2.0}]

for {set bit 0} {$bit < 6} {incr bit} {
    set x [column_x $bit]
    set y $row_y_switch
    set n1 [expr {$x + $slice_n1}]
    set p1 [expr {$x + $slice_p1}]
    set p2 [expr {$x + $slice_p2}]
    set n2 [expr {$x + $slice_n2}]
    set sd [expr {$x + $slice_sd}]
    set so [expr {$x + $slice_so}]
    guarded inv${bit}_n nfet_01v8 0.42 0.15 0.79 0.995 $n1 $y
    guarded inv${bit}_p pfet_01v8 0.84 0.15 0.79 1.25 $p1 $y
    guarded buf${bit}_p pfet_01v8 0.84 0.15 0.79 1.25 $p2 $y
    guarded buf${bit}_n nfet_01v8 0.42 0.15 0.79 0.995 $n2 $y
    guarded steer${bit}_d nfet_01v8 0.42 0.5 0.965 0.995 $sd $y
    guarded steer${bit}_o nfet_01v8 0.42 0.5 0.965 0.995 $so $y

    # unused gate pads of the short devices, grown to the metal1 minimum area
    rect metal1 [expr {$n1 - 0.145}] [expr {$y + 0.37}] [expr {$n1 + 0.145}] [expr {$y + 0.7}]
    rect metal1 [expr {$p1 - 0.145}] [expr {$y + 0.625}] [expr {$p1 + 0.145}] [expr {$y + 0.955}]
    rect metal1 [expr {$p2 - 0.145}] [expr {$y - 0.955}] [expr {$p2 + 0.145}] [expr {$y - 0.625}]
    rect metal1 [expr {$n2 - 0.145}] [expr {$y - 0.7}] [expr {$n2 + 0.145}] [expr {$y - 0.37}]

    # one n-well for both p devices
    rect nwell [expr {$p1 + 1.0}] [expr {$y - 1.515}] [expr {$p2 - 1.0}] [expr {$y + 1.515}]

    # VSS: first inverter source and its ring
    hwire metal1 [expr {$n1 - 0.335}] [expr {$n1 - 0.905}] $y 0.29
    mcon [expr {$n1 - 0.79}] $y
    vwire metal1 [expr {$n1 - 0.79}] $y $vss_y 0.23
    via1 [expr {$n1 - 0.79}] $vss_y

    # TRIMk to the first inverter, pin at the bottom edge
    vwire metal1 $n1 [expr {$y - 0.6}] 0.0 0.23
    vwire metal1 $p1 [expr {$y - 0.855}] $trim_link_y 0.23
    hwire metal1 $n1 $p1 $trim_link_y 0.29

    # TRIMk_N: first inverter drains, up to the gates of the buffer and the D1 switch
    hwire metal1 [expr {$n1 + 0.105}] [expr {$p1 - 0.105}] $y 0.29
    set link [expr {($n1 + $p1) / 2.0}]
    vwire metal1 $link $y $trim_n_y 0.23
    via1 $link $trim_n_y
    foreach gate [list $p2 $n2 $sd] top [list 0.625 0.37 0.37] {
        vwire metal1 $gate [expr {$y + $top}] $trim_n_y 0.23
        via1 $gate $trim_n_y
    }
    hwire metal2 $link $sd $trim_n_y 0.3

    # VIN: sources of both p devices and their rings
    hwire metal1 [expr {$p1 + 0.105}] [expr {$p2 - 0.105}] $y 0.29
    mcon [expr {$p1 + 0.79}] $y
    mcon [expr {$p2 - 0.79}] $y
    set supply [expr {($p1 + $p2) / 2.0}]
    vwire metal1 $supply $y $vin_y 0.23
    via1 $supply $vin_y

    # TRIMk_P: buffer drains, up to the gate of the O1 switch
    hwire metal1 [expr {$p2 + 0.105}] [expr {$n2 - 0.105}] $y 0.29
    set link [expr {($p2 + $n2) / 2.0}]
    vwire metal1 $link $y $trim_p_y 0.23
    via1 $link $trim_p_y
    vwire metal1 $so [expr {$y + 0.37}] $trim_p_y 0.23
    via1 $so $trim_p_y
    hwire metal2 $link $so $trim_p_y 0.3

    # VSS: buffer source and its ring, switch rings
    hwire metal1 [expr {$n2 + 0.335}] [expr {$n2 + 0.905}] $y 0.29
    mcon [expr {$n2 + 0.79}] $y
    vwire metal1 [expr {$n2 + 0.79}] $y $vss_y 0.23
    via1 [expr {$n2 + 0.79}] $vss_y
    foreach ring [list $sd $so] {
        mcon $ring [expr {$y - 0.995}]
        vwire metal1 $ring [expr {$y - 0.995}] $vss_y 0.23
        via1 $ring $vss_y
    }

    # D1 and O1 drains
    hwire metal1 [expr {$sd - 0.28}] [expr {$sd - 1.08}] $y 0.29
    vwire metal1 [expr {$sd - 0.965}] $y $d1_y 0.23
    via1 [expr {$sd - 0.965}] $d1_y
    hwire metal1 [expr {$so + 0.28}] [expr {$so + 1.08}] $y 0.29
    vwire metal1 [expr {$so + 0.965}] $y $o1_y 0.23
    via1 [expr {$so + 0.965}] $o1_y

    # SINKk: shared source of the pair, up through the channel to the bit's track
    hwire metal1 [expr {$sd + 0.28}] [expr {$so - 0.28}] $y 0.29
    set up [expr {$x + $sink_x}]
    vwire metal1 $up $y $sink_up_y 0.23
    via1 $up $sink_up_y
    vwire metal2 $up $sink_up_y [track_y $bit] 0.28
    via2 $up [track_y $bit]
}

# rails along the row
set vss_riser [expr {[column_x 0] + $slice_n1 - 0.79}]
hwire metal2 $vss_riser [expr {[column_x 5] + $slice_so}] $vss_y 0.3
vwire metal2 $vss_riser $vss_y $ring_bottom 0.28
via1 $vss_riser $ring_bottom
hwire metal2 $left_edge [expr {[column_x 5] + ($slice_p1 + $slice_p2) / 2.0}] $vin_y 0.3
hwire metal2 [expr {[column_x 0] + $slice_sd - 0.965}] $right_edge $d1_y 0.3
hwire metal2 [expr {[column_x 0] + $slice_so + 0.965}] $right_edge $o1_y 0.3

# CHANNEL
# Unit buses come down in metal2 and meet each bit's metal3 track.
set track_ends [dict create]
for {set bit 0} {$bit < 6} {incr bit} {
    set up [expr {[column_x $bit] + $sink_x}]
    dict set track_ends $bit [list $up $up]
}
dict for {key top} $bus_top {
    lassign [split $key ,] column bit
    set bus_x [expr {[column_x $column] + [dict get $bus_offset $bit]}]
    vwire metal2 $bus_x $top [track_y $bit] 0.28
    via2 $bus_x [track_y $bit]
    lassign [dict get $track_ends $bit] low high
    dict set track_ends $bit [list [expr {min($low, $bus_x)}] [expr {max($high, $bus_x)}]]
}
dict for {bit ends} $track_ends {
    lassign $ends low high
    hwire metal3 [expr {$low - 0.185}] [expr {$high + 0.185}] [track_y $bit] 0.4
}

# FLATTEN, LABEL AND WRITE
select top cell
flatten trim_dac
load trim_dac
snap internal

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

pin VSS metal1 [expr {[column_x 0] - 7.42}] [expr {$ring_bottom + 2.0}] [expr {[column_x 0] - 6.5}] [expr {$ring_bottom + 3.0}]
pin VIN metal2 $left_edge [expr {$vin_y - 0.15}] [expr {$left_edge + 0.5}] [expr {$vin_y + 0.15}]
pin NBIAS metal2 $left_edge [expr {$nbias_y - 0.16}] [expr {$left_edge + 0.5}] [expr {$nbias_y + 0.16}]
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set x [expr {[column_x $bit] + $slice_n1}]
    pin TRIM$bit metal1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] 0.5
}
pin D1 metal2 [expr {$right_edge - 0.5}] [expr {$d1_y - 0.15}] $right_edge [expr {$d1_y + 0.15}]
pin O1 metal2 [expr {$right_edge - 0.5}] [expr {$o1_y - 0.15}] $right_edge [expr {$o1_y + 0.15}]

save trim_dac.mag
gds write trim_dac.gds
quit -noprompt
