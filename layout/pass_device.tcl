drc off
units microns
snap internal
load pass_device_draft -force

# PASS ARRAY
# Four devices of 121 fingers (W=10, L=0.25), one a row, each in its own n-tap ring. The rows
# are stacked at the ring pitch so that neighbouring rings coincide, which gives one n-well and
# a tap row between devices. A single ring round all four left the middle rows more than 15 um
# from a tap (LU.3). The rings' right sides carry metal1 for their tie to VIN.
set row_pitch 11.66
for {set row 0} {$row < 4} {incr row} {
    box 0 [format %.3fum [expr {$row * $row_pitch}]] 0 [format %.3fum [expr {$row * $row_pitch}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 XP[expr {$row + 1}] w 10 l 0.25 nf 121 guard 1 viagr 100
}
select cell XP1
lassign [box values] left bottom right top
set centre_x [expr {($left + $right) / 2.0}]
set centre_y [expr {($top + $bottom) / 2.0 + 1.5 * $row_pitch}]
select clear

set fingers 121
set pitch 0.54
set gate_offset 5.32
set ring_x 33.24

# Paints in the device's own coordinates (um, origin at the array centre).
proc draw {layer x1 y1 x2 y2} {
    global centre_x centre_y
    box [format %.3fum [expr {$centre_x + $x1}]] [format %.3fum [expr {$centre_y + $y1}]] \
        [format %.3fum [expr {$centre_x + $x2}]] [format %.3fum [expr {$centre_y + $y2}]]
    paint $layer
}

proc column_x {k} {
    global fingers pitch
    expr {($k - $fingers / 2.0) * $pitch}
}

set rows {-17.49 -5.83 5.83 17.49}
set bottom_row [lindex $rows 0]
set top_row [lindex $rows end]
set first_column [column_x 0]
set last_column [column_x $fingers]

# SHARED RINGS
# Where two rings coincide, the contact columns of their right sides stop just short of each
# other (mcon.2, met1.2), so the gap is filled.
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    set shared [expr {($lower + $upper) / 2.0}]
    draw viali [expr {$ring_x - 0.085}] [expr {$shared - 0.4}] [expr {$ring_x + 0.085}] [expr {$shared + 0.4}]
    draw metal1 [expr {$ring_x - 0.115}] [expr {$shared - 0.45}] [expr {$ring_x + 0.115}] [expr {$shared + 0.45}]
}

# GATE
# L=0.25 is too short for contacts on both ends, so the generator contacts alternate fingers at
# the top and the bottom. Horizontal metal1 strips join them and run out over the ring's left
# side (bare of metal1) to a vertical bar.
set gate_left -35.2
set gate_right -33.4
set gate_end [expr {[column_x [expr {$fingers - 1}]] + 0.415}]
set gate_low [expr {$bottom_row - $gate_offset - 0.115}]
set gate_high [expr {$top_row + $gate_offset + 0.115}]
draw metal1 $gate_left $gate_low $gate_right $gate_high
draw metal1 $gate_left $gate_low $gate_end [expr {$gate_low + 0.23}]
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    draw metal1 $gate_left [expr {$lower + $gate_offset - 0.115}] $gate_end [expr {$upper - $gate_offset + 0.115}]
}
draw metal1 $gate_left [expr {$gate_high - 0.23}] $gate_end $gate_high

# SOURCE AND DRAIN STRAPS
# Even columns are VIN (upper half of each row), odd columns VOUT (lower half). Via1 and via2
# sit in separate bands of a strap so that they never stack. The 0.23 um contact columns are
# widened to 0.26 um a little beyond each via1 for its end enclosure (via.5a).
set strap_near 0.3
set strap_far 4.8
set via1_band {0.5 2.4}
set via2_band {2.7 4.6}
foreach row $rows {
    draw metal2 [expr {$first_column - 0.2}] [expr {$row + $strap_near}] [expr {$ring_x + 0.3}] [expr {$row + $strap_far}]
    draw metal2 [expr {$first_column - 0.2}] [expr {$row - $strap_far}] [expr {$last_column + 0.2}] [expr {$row - $strap_near}]
}

set strap_count 16
set strap_width 3.0
set strap_pitch 4.1
set strap_start [expr {-(($strap_count - 1) * $strap_pitch + $strap_width) / 2.0}]
set span [expr {$top_row + $strap_far}]
for {set index 0} {$index < $strap_count} {incr index} {
    set x1 [expr {$strap_start + $index * $strap_pitch}]
    draw metal3 $x1 -$span [expr {$x1 + $strap_width}] $span
}

foreach row $rows {
    lassign $via1_band near far
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [column_x $k]
        if {$k % 2 == 0} {
            set y1 [expr {$row + $near}]
            set y2 [expr {$row + $far}]
        } else {
            set y1 [expr {$row - $far}]
            set y2 [expr {$row - $near}]
        }
        draw metal1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
        draw via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    draw metal1 [expr {$ring_x - 0.13}] [expr {$row + $near - 0.1}] [expr {$ring_x + 0.13}] [expr {$row + $far + 0.1}]
    draw via1 [expr {$ring_x - 0.13}] [expr {$row + $near}] [expr {$ring_x + 0.13}] [expr {$row + $far}]

    lassign $via2_band near far
    for {set index 0} {$index < $strap_count} {incr index} {
        set x1 [expr {$strap_start + $index * $strap_pitch + 0.2}]
        set x2 [expr {$x1 + $strap_width - 0.4}]
        if {$index % 2 == 0} {
            draw via2 $x1 [expr {$row + $near}] $x2 [expr {$row + $far}]
        } else {
            draw via2 $x1 [expr {$row - $far}] $x2 [expr {$row - $near}]
        }
    }
}

# FLATTEN
flatten pass_device
load pass_device
cellname delete pass_device_draft

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    global centre_x centre_y
    box [format %.3fum [expr {$centre_x + $x1}]] [format %.3fum [expr {$centre_y + $y1}]] \
        [format %.3fum [expr {$centre_x + $x2}]] [format %.3fum [expr {$centre_y + $y2}]]
    label $name c $layer
    port make
}
port_label VIN metal3 $strap_start -2.0 [expr {$strap_start + $strap_width}] 2.0
port_label G metal1 $gate_left -2.0 $gate_right 2.0
port_label VOUT metal3 [expr {$strap_start + $strap_pitch}] -2.0 [expr {$strap_start + $strap_pitch + $strap_width}] 2.0

select top cell
puts "pass_device bbox [box values]"
save pass_device
gds write pass_device
quit -noprompt
