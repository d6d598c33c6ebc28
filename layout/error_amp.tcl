drc off
units microns
snap internal
load error_amp_draft -force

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

# Tap ring on a centre-line rectangle: 0.41 um of tap diffusion with contacts, local
# interconnect and metal1 along every side
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {layer half} [list $diffusion 0.205 locali 0.165 $contact 0.085 viali 0.085 metal1 0.165] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Places a kit device with the centre of its bounding box at x y
proc device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# FLOOR PLAN
# Three rows share one centre line: tail (y 0), pair and mirror. The pair and mirror rows
# place six devices at a 6.6 um pitch, dummies at both ends, so their halves line up.
set pitch 6.6
set slots {}
for {set slot 0} {$slot < 6} {incr slot} {
    lappend slots [expr {($slot - 2.5) * $pitch}]
}
set pair_y 9.59
set mirror_y 26.39
set ring_x 20.645
set resistor_x 32.59

# TAIL ROW
# One nf=7 device: fingers 1 to 5 are the five W=2 L=4 units, fingers 0 and 6 the dummies.
# Columns 0, 1, 3 and 5 are VSS, and 2, 4, 6 and 7 TAIL. An odd number of units leaves one
# dummy beside TAIL, so finger 6 takes TAIL on both columns and on its gate. LVS drops a dummy
# only when its gate, drain and source share one net.
device XM7 sky130_fd_pr__nfet_01v8 0 0 w 2 l 4 nf 7 guard 0
set tail_columns {}
for {set column 0} {$column <= 7} {incr column} {
    lappend tail_columns [expr {-15.015 + 4.29 * $column}]
}
ring psd psc -16.365 -2.645 16.365 2.645

hwire metal2 [expr {[lindex $tail_columns 2] - 0.3}] [expr {[lindex $tail_columns 7] + 0.3}] 0.45 0.4
hwire metal2 [expr {[lindex $tail_columns 0] - 0.3}] [expr {[lindex $tail_columns 5] + 0.3}] -0.45 0.4
foreach column {0 1 3 5} {
    via1 [lindex $tail_columns $column] -0.45
}
foreach column {2 4 6 7} {
    via1 [lindex $tail_columns $column] 0.45
}

# gates of the five units on the top contacts
rect metal1 [expr {[lindex $tail_columns 1] + 0.165}] 1.16 [expr {[lindex $tail_columns 6] - 0.165}] 1.6

# left dummy and end column to the ring
rect metal1 -16.275 -0.9 [expr {[lindex $tail_columns 0] + 0.115}] 0.9
rect metal1 -16.275 -1.6 [expr {[lindex $tail_columns 1] - 0.165}] -1.16

# right dummy gate to its own TAIL column
rect metal1 [expr {[lindex $tail_columns 6] + 0.165}] -1.39 [expr {[lindex $tail_columns 7] + 0.115}] -1.16
rect metal1 [expr {[lindex $tail_columns 7] - 0.115}] -1.39 [expr {[lindex $tail_columns 7] + 0.115}] -0.9

# INPUT PAIR
# M1A M2A M2B M1B between dummies. Each half is mirrored about the row centre, so M1A and
# M1B (like M2A and M2B) carry their current in opposite directions.
foreach name {XDP0 XM1A XM2A XM2B XM1B XDP1} x $slots {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $pair_y w 10.6 l 5.3 nf 1 guard 0
}
ring psd psc -$ring_x 2.645 $ring_x [expr {$pair_y + 6.945}]

# drains and tail on three tracks, D1 and O1 mirrored about the TAIL track
set pair_stripes {-12.695 TAIL -7.105 D1 -6.095 O1 -0.505 TAIL 0.505 TAIL 6.095 O1 7.105 D1 12.695 TAIL}
set pair_track [dict create D1 3.0 TAIL 0.0 O1 -3.0]
hwire metal2 -7.405 7.405 [expr {$pair_y + 3.0}] 0.5
hwire metal2 -12.995 12.995 $pair_y 0.5
hwire metal2 -7.405 7.405 [expr {$pair_y - 3.0}] 0.5
foreach {x net} $pair_stripes {
    via1 $x [expr {$pair_y + [dict get $pair_track $net]}]
}

# gates: INP on the top contacts of M1, INN on the bottom contacts of M2
foreach x [list [lindex $slots 1] [lindex $slots 4]] {
    rect metal1 [expr {$x - 0.4}] [expr {$pair_y + 5.46}] [expr {$x + 0.4}] [expr {$pair_y + 6.05}]
    rect via1 [expr {$x - 0.3}] [expr {$pair_y + 5.72}] [expr {$x + 0.3}] [expr {$pair_y + 5.98}]
}
hwire metal2 -10.4 10.4 [expr {$pair_y + 5.85}] 0.4
foreach x [list [lindex $slots 2] [lindex $slots 3]] {
    rect metal1 [expr {$x - 0.4}] [expr {$pair_y - 6.05}] [expr {$x + 0.4}] [expr {$pair_y - 5.46}]
    rect via1 [expr {$x - 0.3}] [expr {$pair_y - 5.98}] [expr {$x + 0.3}] [expr {$pair_y - 5.72}]
}
hwire metal2 -3.8 3.8 [expr {$pair_y - 5.85}] 0.4

# dummies: both columns and the gate to the ring
foreach x [list [lindex $slots 0] [lindex $slots 5]] side {-1 1} {
    foreach column {-2.795 2.795} {
        rect metal1 [expr {$x + $column - 0.115}] [expr {$pair_y - 5.3}] [expr {$x + $column + 0.115}] [expr {$pair_y + 5.9}]
    }
    rect metal1 [expr {min($x - 2.91 * $side, $side * $ring_x)}] [expr {$pair_y + 5.46}] \
        [expr {max($x - 2.91 * $side, $side * $ring_x)}] [expr {$pair_y + 5.9}]
}

# MIRROR
# M3A M4A M4B M3B as nf=4 devices of W=12.5 (50 um each) in one n-well with an n-tap ring.
foreach name {XDM0 XM3A XM4A XM4B XM3B XDM1} x $slots {
    device $name sky130_fd_pr__pfet_01v8 $x $mirror_y w 12.5 l 0.7 nf 4 guard 0
}
rect nwell [expr {-$ring_x - 0.405}] [expr {$mirror_y - 8.605}] [expr {$ring_x + 0.405}] [expr {$mirror_y + 8.605}]
ring nsd nsc -$ring_x [expr {$mirror_y - 8.2}] $ring_x [expr {$mirror_y + 8.2}]

set finger_columns {-1.98 -0.99 0.0 0.99 1.98}
set mirror_nets [dict create XM3A {S3 D1} XM4A {S4 O1} XM4B {S4 O1} XM3B {S3 D1}]
set mirror_track [dict create S3 6.05 D1 2.5 O1 -2.5 S4 -6.05]

# D1 and O1 tracks mirrored about the row centre, sources on the outer tracks
hwire metal2 -11.3 11.3 [expr {$mirror_y + 2.5}] 0.5
hwire metal2 -11.3 11.3 [expr {$mirror_y - 2.5}] 0.5
foreach name {XM3A XM4A XM4B XM3B} x [lrange $slots 1 4] {
    lassign [dict get $mirror_nets $name] source drain
    foreach offset $finger_columns role {source drain source drain source} {
        set net [set $role]
        via1 [expr {$x + $offset}] [expr {$mirror_y + [dict get $mirror_track $net]}]
    }
}

# gate bar over all active fingers; the M3 drains rise into it as diodes
rect metal1 [expr {[lindex $slots 1] - 1.815}] [expr {$mirror_y + 6.455}] [expr {[lindex $slots 4] + 1.815}] [expr {$mirror_y + 6.95}]
foreach x [list [lindex $slots 1] [lindex $slots 4]] {
    foreach offset {-0.99 0.99} {
        rect metal1 [expr {$x + $offset - 0.115}] [expr {$mirror_y + 6.2}] [expr {$x + $offset + 0.115}] [expr {$mirror_y + 6.46}]
    }
}

# dummies: every column and gate to the ring
foreach x [list [lindex $slots 0] [lindex $slots 5]] side {-1 1} {
    foreach offset $finger_columns {
        rect metal1 [expr {$x + $offset - 0.115}] [expr {$mirror_y + 6.2}] [expr {$x + $offset + 0.115}] [expr {$mirror_y + 6.46}]
    }
    rect metal1 [expr {min($x - 2.1 * $side, $side * $ring_x)}] [expr {$mirror_y + 6.455}] \
        [expr {max($x - 2.1 * $side, $side * $ring_x)}] [expr {$mirror_y + 6.95}]
}

# DEGENERATION RESISTORS
# Ten strips: dummy, then Rs3 and Rs4 as A B B A A B B A, then dummy. Each side runs in
# series from VIN through its strips in order, top and bottom ends alternating, so Rs3 ends at
# the top (S3) and Rs4 at the bottom (S4). The strip heads take three metal2 tracks, the
# outer one level with the mirror's S3 and S4 tracks.
device XRS sky130_fd_pr__res_high_po_1p41 $resistor_x $mirror_y w 1.41 l 9.4 nx 10 guard 1 \
    viagl 100 viagr 100
set strips {}
for {set strip 0} {$strip < 10} {incr strip} {
    lappend strips [expr {$resistor_x + 1.89 * ($strip - 4.5)}]
}
lassign $strips dummy_left rs3a rs4a rs4b rs3b rs3c rs4c rs4d rs3d dummy_right
set inner 4.85
set middle 5.45
set outer 6.05

# top ends: RS3A from VIN, S4A, S3B and S4C bridged in metal1, RS3D to S3
via1 $ring_x [expr {$mirror_y + $middle}]
via1 $rs3a [expr {$mirror_y + $middle}]
hwire metal2 [expr {$ring_x - 0.2}] [expr {$rs3a + 0.3}] [expr {$mirror_y + $middle}] 0.4
foreach {left right} [list $rs4a $rs4b $rs3b $rs3c $rs4c $rs4d] {
    rect metal1 [expr {$left + 0.6}] [expr {$mirror_y + 4.645}] [expr {$right - 0.6}] [expr {$mirror_y + 6.75}]
}
hwire metal2 -12.2 [expr {$rs3d + 0.3}] [expr {$mirror_y + $outer}] 0.4
via1 $rs3d [expr {$mirror_y + $outer}]

# bottom ends: RS4A from VIN, S3A, S4B and S3C on metal2, RS4D to S4
via1 $ring_x [expr {$mirror_y - $middle}]
via1 $rs4a [expr {$mirror_y - $middle}]
hwire metal2 [expr {$ring_x - 0.2}] [expr {$rs4a + 0.3}] [expr {$mirror_y - $middle}] 0.4
foreach {left right track} [list $rs3a $rs3b $inner $rs4b $rs4c $middle $rs3c $rs3d $inner] {
    via1 $left [expr {$mirror_y - $track}]
    via1 $right [expr {$mirror_y - $track}]
    hwire metal2 [expr {$left - 0.3}] [expr {$right + 0.3}] [expr {$mirror_y - $track}] 0.4
}
hwire metal2 -12.2 [expr {$rs4d + 0.3}] [expr {$mirror_y - $outer}] 0.4
via1 $rs4d [expr {$mirror_y - $outer}]

# dummy strips to the ring at both ends
foreach y1 {4.645 -6.75} y2 {6.75 -4.645} {
    rect metal1 [expr {$resistor_x - 9.78}] [expr {$mirror_y + $y1}] [expr {$dummy_left + 0.6}] [expr {$mirror_y + $y2}]
    rect metal1 [expr {$dummy_right - 0.6}] [expr {$mirror_y + $y1}] [expr {$resistor_x + 9.78}] [expr {$mirror_y + $y2}]
}

# VSS from the resistor ring down to the corner of the pair ring
# Only the ring's sides carry metal1: the generator's corner vias fail mcon.1 and mcon.2.
set strap_x [expr {$resistor_x - 9.775}]
rect metal1 [expr {$strap_x - 0.25}] [expr {$pair_y + 6.78}] [expr {$strap_x + 0.25}] [expr {$mirror_y - 6.9}]
rect metal1 [expr {$ring_x - 0.165}] [expr {$pair_y + 6.78}] [expr {$strap_x + 0.25}] [expr {$pair_y + 7.11}]

# RISERS
# D1 and O1 climb from the pair to the mirror at mirrored places, TAIL rises on two between
# tail columns, so that no via2 lands on a via1.
vwire metal3 -$pitch [expr {$pair_y + 2.7}] [expr {$mirror_y + 2.8}] 0.6
via2 -$pitch [expr {$pair_y + 3.0}]
via2 -$pitch [expr {$mirror_y + 2.5}]
vwire metal3 $pitch [expr {$pair_y - 3.3}] [expr {$mirror_y - 2.2}] 0.6
via2 $pitch [expr {$pair_y - 3.0}]
via2 $pitch [expr {$mirror_y - 2.5}]
foreach x {-4.29 4.29} {
    vwire metal3 $x 0.15 [expr {$pair_y + 0.3}] 0.6
    via2 $x 0.45
    via2 $x $pair_y
}

# FLATTEN
# The draft stays loaded: deleting it made Magic crash later in the session.
flatten error_amp
load error_amp

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label VIN metal1 -2.0 [expr {$mirror_y + 8.1}] 2.0 [expr {$mirror_y + 8.3}]
port_label VSS metal1 -2.0 -2.745 2.0 -2.545
port_label INP metal2 -1.0 [expr {$pair_y + 5.75}] 1.0 [expr {$pair_y + 5.95}]
port_label INN metal2 -1.0 [expr {$pair_y - 5.95}] 1.0 [expr {$pair_y - 5.75}]
port_label O1 metal2 -4.0 [expr {$pair_y - 3.1}] -2.0 [expr {$pair_y - 2.9}]
port_label D1 metal2 2.0 [expr {$pair_y + 2.9}] 4.0 [expr {$pair_y + 3.1}]
port_label NBIAS metal1 -2.0 1.3 2.0 1.5

# Inner nets that the testbench probes keep their names through extraction.
proc net_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
net_label TAIL metal2 -8.0 [expr {$pair_y - 0.1}] -6.0 [expr {$pair_y + 0.1}]
net_label S3 metal2 -2.0 [expr {$mirror_y + 5.95}] 2.0 [expr {$mirror_y + 6.15}]
net_label S4 metal2 -2.0 [expr {$mirror_y - 6.15}] 2.0 [expr {$mirror_y - 5.95}]

select top cell
puts "error_amp bbox [box values]"
save error_amp
gds write error_amp
quit -noprompt
