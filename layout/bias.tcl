drc off
units microns
snap internal
load bias_draft -force

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Horizontal and vertical wires by centre line
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Via1 on a 0.23 um contact column, which is widened to 0.26 um around the cut
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# A terminal at x y up to a metal3 riser at the same x, via1 and via2 apart by a metal2 step
proc riser_tap {x y step} {
    via1 $x $y
    vwire metal2 $x $y [expr {$y + $step}] 0.26
    via2 $x [expr {$y + $step}]
}

# Tap ring on a centre-line rectangle
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {layer half} [list $diffusion 0.205 locali 0.165 $contact 0.085 viali 0.085 metal1 0.165] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Places a kit device with its channel centre at x y. The generator puts the lower left corner
# of the bounding box on the box, and the offset from there to the channel centre depends on
# the size and on which gate contacts are drawn.
set variants [dict create \
    unit {sky130_fd_pr__nfet_01v8 2.435 4.44 {w 8 l 2 nf 2 guard 0}} \
    diode {sky130_fd_pr__nfet_01v8 2.29 1.13 {w 2 l 4 nf 1 guard 0 topc 1 botc 0}} \
    small {sky130_fd_pr__nfet_01v8 0.79 0.63 {w 1 l 1 nf 1 guard 0 topc 1 botc 0}} \
    mirror {sky130_fd_pr__pfet_01v8 2.47 2.31 {w 4 l 4 nf 1 guard 0 topc 1 botc 0}} \
    pullup {sky130_fd_pr__pfet_01v8 10.47 0.585 {w 0.55 l 20 nf 1 guard 0 topc 1 botc 0}}]

proc device {name variant x y} {
    global variants
    lassign [dict get $variants $variant] model dx dy keys
    set x0 [format %.3fum [expr {$x - $dx}]]
    set y0 [format %.3fum [expr {$y - $dy}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sky130::$model $name {*}$keys
}

# FLOOR PLAN
# From the bottom: the 3 x 3 core array with the resistor pair to its right, the diode and
# start-up nfets, the pfet mirror row and the two start-up pull-ups. Nets pass between the
# rows on metal3 risers at fixed x, and each row reaches them on metal2.
set riser [dict create NBIAS -2.855 NG -1.145 SX 1.0 PG 4.3 NR 6.5]
set core_ring {-8.8 -14.3 8.8 14.3}
set small_y 16.3
set small_ring {-8.8 14.3 8.8 18.9}
set mirror_y 31.8
set mirror_ring {-14.6 28.8 16.6 35.4}
set pullup_y {36.6 39.0}
set pullup_ring {-11.0 35.4 11.0 41.0}
set resistor_x 13.6
set resistor_y 6.655

# CORE ARRAY
# XN1 at the centre of the eight XN2 units. Outer columns are sources (NR, VSS for XN1) and
# the middle column the drain.
set unit_pitch 5.4
set row_pitch 9.2
set rows [list $row_pitch 0.0 -$row_pitch]
set columns [list -$unit_pitch 0.0 $unit_pitch]
set names {XN2A XN2B XN2C XN2D XN1 XN2E XN2F XN2G XN2H}
set index 0
foreach y $rows {
    foreach x $columns {
        device [lindex $names $index] unit $x $y
        incr index
    }
}
ring psd psc {*}$core_ring

# gate bars over both contact rows of every row, joined between rows and to a strap at each end
set bar_end 8.35
foreach y $rows {
    rect metal1 -$bar_end [expr {$y + 4.16}] $bar_end [expr {$y + 4.39}]
    rect metal1 -$bar_end [expr {$y - 4.39}] $bar_end [expr {$y - 4.16}]
}
rect metal1 -$bar_end 4.16 $bar_end 5.04
rect metal1 -$bar_end -5.04 $bar_end -4.16
foreach x [list -$bar_end 8.0] {
    rect metal1 $x -13.59 [expr {$x + 0.35}] 13.59
}

# XN1 drain up and down into the bars as the diode
rect metal1 -0.115 3.9 0.115 4.2
rect metal1 -0.115 -4.2 0.115 -3.9

# NR and PG tracks in every row, VSS for XN1 across the middle row to both ring sides
foreach y $rows {
    hwire metal2 -7.85 7.85 [expr {$y + 2.0}] 0.4
    hwire metal2 -7.85 7.85 [expr {$y - 2.0}] 0.4
    foreach x $columns {
        if {$x == 0.0 && $y == 0.0} continue
        via1 [expr {$x - 2.29}] [expr {$y + 2.0}]
        via1 [expr {$x + 2.29}] [expr {$y + 2.0}]
        via1 $x [expr {$y - 2.0}]
    }
    via2 [dict get $riser NR] [expr {$y + 2.0}]
    via2 [dict get $riser PG] [expr {$y - 2.0}]
}
hwire metal2 -8.93 8.93 0.0 0.4
foreach x {-8.8 -2.29 2.29 8.8} {
    via1 $x 0.0
}

# NG from the top bar, clear of the XN2B drain column below it
via1 [dict get $riser NG] 13.475
vwire metal2 [dict get $riser NG] 12.75 13.475 0.26
via2 [dict get $riser NG] 12.75

# RESISTOR PAIR
# Strips D, A1, B1, B2, A2, D, each half of XRA and XRB in two series segments of 36.5 um.
# Bottom ends: A1 NR, B1 and A2 joined (RM), B2 VSS. Top ends: A1 to A2 on metal2, B1 to B2.
box [format %.3fum [expr {$resistor_x - 3.835}]] [format %.3fum [expr {$resistor_y - 20.895}]] \
    [format %.3fum [expr {$resistor_x - 3.835}]] [format %.3fum [expr {$resistor_y - 20.895}]]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XR w 0.69 l 36.5 nx 6 guard 1 viagl 100 viagr 100
set strips {}
foreach offset {-2.925 -1.755 -0.585 0.585 1.755 2.925} {
    lappend strips [expr {$resistor_x + $offset}]
}
lassign $strips dummy_left a1 b1 b2 a2 dummy_right
set bottom_low [expr {$resistor_y - 20.3}]
set bottom_high [expr {$resistor_y - 18.195}]
set top_low [expr {$resistor_y + 18.195}]
set top_high [expr {$resistor_y + 20.3}]
set ring_left [expr {$resistor_x - 3.835}]
set ring_right [expr {$resistor_x + 3.835}]

via1 $a1 -13.2
vwire metal2 $a1 -13.2 -12.2 0.26
via2 $a1 -12.2
via1 $b1 -13.2
via1 $a2 -13.2
hwire metal2 $b1 $a2 -13.2 0.4
via1 $b2 -12.0
via1 $ring_right -12.0
hwire metal2 $b2 $ring_right -12.0 0.4

via1 $a1 25.4
via1 $a2 25.4
hwire metal2 $a1 $a2 25.4 0.4
rect metal1 [expr {$b1 + 0.29}] $top_low [expr {$b2 - 0.29}] $top_high

# dummy strips to the ring at both ends
foreach {low high} [list $bottom_low $bottom_high $top_low $top_high] {
    rect metal1 [expr {$ring_left - 0.115}] $low [expr {$dummy_left + 0.295}] $high
    rect metal1 [expr {$dummy_right - 0.295}] $low [expr {$ring_right + 0.115}] $high
}

# VSS from the resistor ring to the core ring
rect metal1 8.8 -4.2 [expr {$ring_left + 0.115}] -3.6

# NR riser down the core array and across to A1
set nr_x [dict get $riser NR]
vwire metal3 $nr_x [expr {$row_pitch + 2.0}] -12.4 0.4
hwire metal3 [expr {$nr_x - 0.2}] $a1 -12.2 0.4

# DIODE AND START-UP NFETS
# Sources run straight down into the ring, gates are contacted on top only.
device XNB diode -5.0 $small_y
device XSD small -1.145 $small_y
device XSS small 2.6 $small_y
ring psd psc {*}$small_ring
foreach x {-7.145 -1.79 1.955} top {15.4 15.9 15.9} {
    rect metal1 [expr {$x - 0.115}] 14.3 [expr {$x + 0.115}] $top
}

# XNB drain into its gate pad
rect metal1 -3.1 17.2 -2.74 17.69
riser_tap -2.855 15.8 1.0

# XSD gate is NG
riser_tap -1.145 17.075 0.825

# SX: XSD drain, XSS gate and the riser
via1 -0.5 16.1
via1 2.6 17.075
hwire metal2 -0.5 1.0 16.1 0.26
vwire metal2 1.0 16.1 17.075 0.26
hwire metal2 1.0 2.6 17.075 0.26
via2 1.0 16.6

# XSS drain is PG
via1 3.245 16.1
hwire metal2 3.245 [dict get $riser PG] 16.1 0.26
via2 [dict get $riser PG] 16.1

# PFET MIRROR
# Dummy, XP3A, XP1, XP2, XP3B, dummy. Left columns are sources, right columns drains.
set mirror_names {XDP0 XP3A XP1 XP2 XP3B XDP1}
set mirror_x {-11.5 -6.5 -1.5 3.5 8.5 13.5}
foreach name $mirror_names x $mirror_x {
    device $name mirror $x $mirror_y
}
ring nsd nsc {*}$mirror_ring
set ring_bottom [lindex $mirror_ring 1]
set ring_top [lindex $mirror_ring 3]
foreach name $mirror_names x $mirror_x {
    set source [expr {$x - 2.145}]
    set drain [expr {$x + 2.145}]
    rect metal1 [expr {$source - 0.115}] $ring_bottom [expr {$source + 0.115}] [expr {$mirror_y - 1.9}]
    if {[string match XDP* $name]} {
        rect metal1 [expr {$drain - 0.115}] $ring_bottom [expr {$drain + 0.115}] [expr {$mirror_y - 1.9}]
        rect metal1 [expr {$x - 1.98}] [expr {$mirror_y + 2.205}] [expr {$x + 1.98}] $ring_top
    }
}

# PG gate bar, with XP1's drain rising into it
rect metal1 -8.48 [expr {$mirror_y + 2.205}] 10.48 [expr {$mirror_y + 2.435}]
rect metal1 0.53 [expr {$mirror_y + 1.9}] 0.76 [expr {$mirror_y + 2.3}]
riser_tap [dict get $riser PG] [expr {$mirror_y + 2.32}] 0.78

# NBIAS from both XP3 drains, NG from XP2's drain
set nbias_y [expr {$mirror_y - 1.0}]
set ng_y [expr {$mirror_y + 1.0}]
hwire metal2 -4.355 10.645 $nbias_y 0.4
via1 -4.355 $nbias_y
via1 10.645 $nbias_y
via2 [dict get $riser NBIAS] $nbias_y
hwire metal2 [dict get $riser NG] 5.645 $ng_y 0.4
via1 5.645 $ng_y
via2 [dict get $riser NG] $ng_y

# START-UP PULL-UPS
# XSU1 (VIN to SM) below XSU2 (SM to SX), both gates on NBIAS.
lassign $pullup_y lower upper
device XSU1 pullup 0.0 $lower
device XSU2 pullup 0.0 $upper
ring nsd nsc {*}$pullup_ring
rect metal1 -10.26 [lindex $pullup_ring 1] -10.03 [expr {$lower - 0.2}]
via1 10.145 $lower
via1 10.145 $upper
vwire metal2 10.145 $lower $upper 0.26
via1 -10.145 $upper
hwire metal2 -10.145 [dict get $riser SX] $upper 0.4
via2 [dict get $riser SX] $upper
riser_tap [dict get $riser NBIAS] [expr {$lower + 0.595}] 0.755
riser_tap [dict get $riser NBIAS] [expr {$upper + 0.595}] 0.755

rect nwell -15.0 28.4 17.0 35.8
rect nwell -11.4 35.4 11.4 41.4

# RISERS
set nbias_top [expr {$upper + 1.35}]
vwire metal3 [dict get $riser NBIAS] 16.8 $nbias_top 0.4
vwire metal3 [dict get $riser NG] 12.75 $ng_y 0.4
vwire metal3 [dict get $riser SX] 16.6 $upper 0.4
vwire metal3 [dict get $riser PG] -11.2 [expr {$mirror_y + 3.1}] 0.4

# FLATTEN
# The draft stays loaded, as in error_amp.tcl.
flatten bias
load bias

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label VIN metal1 -1.0 [expr {$ring_bottom - 0.1}] 1.0 [expr {$ring_bottom + 0.1}]
port_label VSS metal1 -1.0 -14.4 1.0 -14.2
set nbias_x [dict get $riser NBIAS]
port_label NBIAS metal3 [expr {$nbias_x - 0.15}] [expr {$nbias_top - 0.6}] [expr {$nbias_x + 0.15}] [expr {$nbias_top - 0.3}]

select top cell
puts "bias bbox [box values]"
save bias
gds write bias
quit -noprompt
