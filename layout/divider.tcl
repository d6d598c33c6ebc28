drc off
units microns
snap internal
load divider_draft -force

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
}

# UNIT ROW
# Eight strips of 0.69 x 325 um on a 1.17 um pitch in one p-tap ring, centred on the origin:
# dummy, RB4, RB2, RT, RB1, RB3, RB5, dummy. RT, FB's unit, sits in the middle of the five
# below it. Contact pads are at +-163.5 um, the ring's metal1 sides at +-5.005 um.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XR w 0.69 l 325 nx 8 guard 1 viagl 100 viagr 100
select cell XR
lassign [box values] x1 y1 x2 y2
move to [format %.3fum [expr {-($x2 - $x1) / 2.0}]] [format %.3fum [expr {-($y2 - $y1) / 2.0}]]
select clear

set strips {}
for {set position 0} {$position < 8} {incr position} {
    lappend strips [expr {-4.095 + 1.17 * $position}]
}
lassign $strips dummy_left rb4 rb2 rt rb1 rb3 rb5 dummy_right
set pad_y 163.5
set pad_half 1.05
set ring_x 5.005

# dummies: both ends to the ring
foreach y [list $pad_y -$pad_y] {
    rect metal1 -[expr {$ring_x + 0.115}] [expr {$y - $pad_half}] [expr {$dummy_left + 0.295}] [expr {$y + $pad_half}]
    rect metal1 [expr {$dummy_right - 0.295}] [expr {$y - $pad_half}] [expr {$ring_x + 0.115}] [expr {$y + $pad_half}]
}

# TOP ENDS
# RT to VOUT, N1 joins RB2 and RB1, N3 joins RB4 and RB3, RB5 to VSS.
set n1_y 166.5
set n3_y 167.5
set vss_y 168.5
set vout_y 170.0
foreach x [list $rb2 $rb1] {
    vwire metal1 $x $pad_y $n1_y 0.3
    via1 $x $n1_y
}
hwire metal2 $rb2 $rb1 $n1_y 0.5
foreach x [list $rb4 $rb3] {
    vwire metal1 $x $pad_y $n3_y 0.3
    via1 $x $n3_y
}
hwire metal2 $rb4 $rb3 $n3_y 0.5
vwire metal1 $rt $pad_y $vout_y 0.3
vwire metal1 $rb5 $pad_y [expr {$vss_y + 0.25}] 0.3
hwire metal1 [expr {$rb5 - 0.15}] [expr {$ring_x + 0.115}] $vss_y 0.5
rect metal1 [expr {$ring_x - 0.115}] [expr {$pad_y - $pad_half}] [expr {$ring_x + 0.115}] [expr {$vss_y + 0.25}]

# BOTTOM ENDS
# RT and RB1 share FB, N2 joins RB2 and RB3, N4 joins RB4 and RB5.
set n2_y -166.5
set n4_y -167.5
set fb_y -170.0
rect metal1 [expr {$rt - 0.295}] [expr {-$pad_y - $pad_half}] [expr {$rb1 + 0.295}] [expr {-$pad_y + $pad_half}]
vwire metal1 0.0 -$pad_y $fb_y 0.3
foreach x [list $rb2 $rb3] {
    vwire metal1 $x -$pad_y $n2_y 0.3
    via1 $x $n2_y
}
hwire metal2 $rb2 $rb3 $n2_y 0.5
foreach x [list $rb4 $rb5] {
    vwire metal1 $x -$pad_y $n4_y 0.3
    via1 $x $n4_y
}
hwire metal2 $rb4 $rb5 $n4_y 0.5

# FLATTEN
flatten divider
load divider

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label VOUT metal1 [expr {$rt - 0.15}] [expr {$vout_y - 1.0}] [expr {$rt + 0.15}] $vout_y
port_label FB metal1 -0.15 $fb_y 0.15 [expr {$fb_y + 1.0}]
port_label VSS metal1 [expr {$ring_x - 0.115}] -5.0 [expr {$ring_x + 0.115}] 5.0

select top cell
puts "divider bbox [box values]"
save divider
gds write divider
quit -noprompt
