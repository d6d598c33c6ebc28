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
# place six devices at a 6 um pitch, dummies at both ends, so their halves line up.
set pitch 6.0
set slots {}
for {set slot 0} {$slot < 6} {incr slot} {
    lappend slots [expr {($slot - 2.5) * $pitch}]
}
set pair_y 11.29
set mirror_y 32.29
set ring_x 18.495
set resistor_x 26.66

# TAIL ROW
# One nf=12 device: fingers 1 to 10 are the ten W=2 L=4 units, fingers 0 and 11 the dummies.
# Even contact columns are TAIL and odd ones VSS, so the end fingers see VSS on both sides.
device XM7 sky130_fd_pr__nfet_01v8 0 0 w 2 l 4 nf 12 guard 0
set tail_columns {}
for {set column 0} {$column <= 12} {incr column} {
    lappend tail_columns [expr {-25.74 + 4.29 * $column}]
}
ring psd psc -27.09 -2.645 27.09 2.645

hwire metal2 [expr {[lindex $tail_columns 2] - 0.3}] [expr {[lindex $tail_columns 10] + 0.3}] 0.45 0.4
hwire metal2 [expr {[lindex $tail_columns 0] - 0.3}] [expr {[lindex $tail_columns 12] + 0.3}] -0.45 0.4
foreach column {0 1 3 5 7 9 11 12} {
    via1 [lindex $tail_columns $column] -0.45
}
foreach column {2 4 6 8 10} {
    via1 [lindex $tail_columns $column] 0.45
}

# gates of the ten units on the top contacts
rect metal1 [expr {[lindex $tail_columns 1] + 0.165}] 1.16 [expr {[lindex $tail_columns 11] - 0.165}] 1.6

# dummy fingers and end columns to the ring
rect metal1 -27.0 -0.9 [expr {[lindex $tail_columns 0] + 0.115}] 0.9
rect metal1 [expr {[lindex $tail_columns 12] - 0.115}] -0.9 27.0 0.9
rect metal1 -27.0 -1.6 [expr {[lindex $tail_columns 1] - 0.165}] -1.16
rect metal1 [expr {[lindex $tail_columns 11] + 0.165}] -1.6 27.0 -1.16

# INPUT PAIR
# M1A M2A M2B M1B between dummies. Each half is mirrored about the row centre, so M1A and
# M1B (like M2A and M2B) carry their current in opposite directions.
foreach name {XDP0 XM1A XM2A XM2B XM1B XDP1} x $slots {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $pair_y w 14 l 4 nf 1 guard 0
}
ring psd psc -$ring_x 2.645 $ring_x [expr {$pair_y + 8.645}]

# drains and tail on three tracks, D1 and O1 mirrored about the TAIL track
set pair_stripes {-11.145 TAIL -6.855 D1 -5.145 O1 -0.855 TAIL 0.855 TAIL 5.145 O1 6.855 D1 11.145 TAIL}
set pair_track [dict create D1 3.0 TAIL 0.0 O1 -3.0]
hwire metal2 -7.0 7.0 [expr {$pair_y + 3.0}] 0.5
hwire metal2 -11.3 11.3 $pair_y 0.5
hwire metal2 -7.0 7.0 [expr {$pair_y - 3.0}] 0.5
foreach {x net} $pair_stripes {
    via1 $x [expr {$pair_y + [dict get $pair_track $net]}]
}

# gates: INP on the top contacts of M1, INN on the bottom contacts of M2
foreach x {-9.0 9.0} {
    rect metal1 [expr {$x - 0.4}] [expr {$pair_y + 7.16}] [expr {$x + 0.4}] [expr {$pair_y + 7.75}]
    rect via1 [expr {$x - 0.3}] [expr {$pair_y + 7.37}] [expr {$x + 0.3}] [expr {$pair_y + 7.63}]
}
hwire metal2 -9.5 9.5 [expr {$pair_y + 7.5}] 0.4
foreach x {-3.0 3.0} {
    rect metal1 [expr {$x - 0.4}] [expr {$pair_y - 7.75}] [expr {$x + 0.4}] [expr {$pair_y - 7.16}]
    rect via1 [expr {$x - 0.3}] [expr {$pair_y - 7.63}] [expr {$x + 0.3}] [expr {$pair_y - 7.37}]
}
hwire metal2 -3.5 3.5 [expr {$pair_y - 7.5}] 0.4

# dummies: both columns and the gate to the ring
foreach x [list [lindex $slots 0] [lindex $slots 5]] side {-1 1} {
    foreach column {-2.145 2.145} {
        rect metal1 [expr {$x + $column - 0.115}] [expr {$pair_y - 7.0}] [expr {$x + $column + 0.115}] [expr {$pair_y + 7.6}]
    }
    rect metal1 [expr {min($x - 2.26 * $side, $side * 18.5)}] [expr {$pair_y + 7.16}] \
        [expr {max($x - 2.26 * $side, $side * 18.5)}] [expr {$pair_y + 7.6}]
}

# MIRROR
# M3A M4A M4B M3B as nf=4 devices of W=17.5 (70 um each) in one n-well with an n-tap ring.
foreach name {XDM0 XM3A XM4A XM4B XM3B XDM1} x $slots {
    device $name sky130_fd_pr__pfet_01v8 $x $mirror_y w 17.5 l 0.5 nf 4 guard 0
}
rect nwell -18.9 [expr {$mirror_y - 11.105}] 18.9 [expr {$mirror_y + 11.105}]
ring nsd nsc -$ring_x [expr {$mirror_y - 10.7}] $ring_x [expr {$mirror_y + 10.7}]

set finger_columns {-1.58 -0.79 0.0 0.79 1.58}
set mirror_nets [dict create XM3A {S3 D1} XM4A {S4 O1} XM4B {S4 O1} XM3B {S3 D1}]
set mirror_track [dict create S3 6.45 D1 3.0 O1 -3.0 S4 -6.45]

# D1 and O1 tracks mirrored about the row centre, sources on the outer tracks
hwire metal2 -10.7 10.7 [expr {$mirror_y + 3.0}] 0.5
hwire metal2 -10.7 10.7 [expr {$mirror_y - 3.0}] 0.5
hwire metal2 -10.8 [expr {$resistor_x + 3.2}] [expr {$mirror_y + 6.45}] 0.4
hwire metal2 -10.8 [expr {$resistor_x + 1.3}] [expr {$mirror_y - 6.45}] 0.4
foreach name {XM3A XM4A XM4B XM3B} x [lrange $slots 1 4] {
    lassign [dict get $mirror_nets $name] source drain
    foreach offset $finger_columns role {source drain source drain source} {
        set net [set $role]
        via1 [expr {$x + $offset}] [expr {$mirror_y + [dict get $mirror_track $net]}]
    }
}

# gate bar over all active fingers; the M3 drains rise into it as diodes
rect metal1 [expr {[lindex $slots 1] - 1.415}] [expr {$mirror_y + 8.955}] [expr {[lindex $slots 4] + 1.415}] [expr {$mirror_y + 9.45}]
foreach x [list [lindex $slots 1] [lindex $slots 4]] {
    foreach offset {-0.79 0.79} {
        rect metal1 [expr {$x + $offset - 0.115}] [expr {$mirror_y + 8.7}] [expr {$x + $offset + 0.115}] [expr {$mirror_y + 8.96}]
    }
}

# dummies: every column and gate to the ring
foreach x [list [lindex $slots 0] [lindex $slots 5]] side {-1 1} {
    foreach offset $finger_columns {
        rect metal1 [expr {$x + $offset - 0.115}] [expr {$mirror_y + 8.7}] [expr {$x + $offset + 0.115}] [expr {$mirror_y + 8.96}]
    }
    rect metal1 [expr {min($x - 1.7 * $side, $side * 18.5)}] [expr {$mirror_y + 8.955}] \
        [expr {max($x - 1.7 * $side, $side * 18.5)}] [expr {$mirror_y + 9.45}]
}

# DEGENERATION RESISTORS
# Six strips: dummy, RS3A, RS4A, RS4B, RS3B, dummy. Rs3 is the outer pair and Rs4 the inner.
device XRS sky130_fd_pr__res_high_po_1p41 $resistor_x $mirror_y w 1.41 l 9.4 nx 6 guard 1 \
    viagl 100 viagr 100
set strips {}
foreach offset {-4.725 -2.835 -0.945 0.945 2.835 4.725} {
    lappend strips [expr {$resistor_x + $offset}]
}
lassign $strips dummy_left rs3a rs4a rs4b rs3b dummy_right

# top ends: RS3A VIN, RS4A and RS4B joined (S4M), RS3B to S3
via1 $rs3a [expr {$mirror_y + 5.75}]
hwire metal2 18.3 [expr {$rs3a + 0.3}] [expr {$mirror_y + 5.75}] 0.4
via1 $ring_x [expr {$mirror_y + 5.75}]
rect metal1 [expr {$rs4a + 0.6}] [expr {$mirror_y + 4.645}] [expr {$rs4b - 0.6}] [expr {$mirror_y + 6.75}]
via1 $rs3b [expr {$mirror_y + 6.45}]

# bottom ends: RS4A VIN, RS4B to S4, RS3A and RS3B joined (S3M)
via1 $rs4a [expr {$mirror_y - 5.75}]
hwire metal2 18.3 [expr {$rs4a + 0.3}] [expr {$mirror_y - 5.75}] 0.4
via1 $ring_x [expr {$mirror_y - 5.75}]
via1 $rs4b [expr {$mirror_y - 6.45}]
via1 $rs3a [expr {$mirror_y - 5.05}]
via1 $rs3b [expr {$mirror_y - 5.05}]
hwire metal2 [expr {$rs3a - 0.3}] [expr {$rs3b + 0.3}] [expr {$mirror_y - 5.05}] 0.4

# dummy strips to the ring at both ends
foreach y1 {4.645 -6.75} y2 {6.75 -4.645} {
    rect metal1 [expr {$resistor_x - 6.0}] [expr {$mirror_y + $y1}] [expr {$dummy_left + 0.6}] [expr {$mirror_y + $y2}]
    rect metal1 [expr {$dummy_right - 0.6}] [expr {$mirror_y + $y1}] [expr {$resistor_x + 6.0}] [expr {$mirror_y + $y2}]
}

# VSS from the resistor ring down to the tail ring
# Only the ring's sides carry metal1: the generator's corner vias fail mcon.1 and mcon.2.
rect metal1 [expr {$resistor_x - 6.26}] 2.48 [expr {$resistor_x - 5.76}] [expr {$mirror_y - 6.9}]

# RISERS
# D1 and O1 climb from the pair to the mirror at mirrored places, TAIL drops on two.
vwire metal3 -6.0 [expr {$pair_y + 2.7}] [expr {$mirror_y + 3.3}] 0.6
via2 -6.0 [expr {$pair_y + 3.0}]
via2 -6.0 [expr {$mirror_y + 3.0}]
vwire metal3 6.0 [expr {$pair_y - 3.3}] [expr {$mirror_y - 2.7}] 0.6
via2 6.0 [expr {$pair_y - 3.0}]
via2 6.0 [expr {$mirror_y - 3.0}]
foreach x {-2.145 2.145} {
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
port_label VIN metal1 -2.0 [expr {$mirror_y + 10.6}] 2.0 [expr {$mirror_y + 10.8}]
port_label VSS metal1 -2.0 -2.745 2.0 -2.545
port_label INP metal2 -1.0 [expr {$pair_y + 7.4}] 1.0 [expr {$pair_y + 7.6}]
port_label INN metal2 -1.0 [expr {$pair_y - 7.6}] 1.0 [expr {$pair_y - 7.4}]
port_label O1 metal2 -4.0 [expr {$pair_y - 3.1}] -2.0 [expr {$pair_y - 2.9}]
port_label D1 metal2 2.0 [expr {$pair_y + 2.9}] 4.0 [expr {$pair_y + 3.1}]
port_label NBIAS metal1 -2.0 1.3 2.0 1.5

# Inner nets that the testbench probes keep their names through extraction.
proc net_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
net_label TAIL metal2 -8.0 [expr {$pair_y - 0.1}] -6.0 [expr {$pair_y + 0.1}]
net_label S3 metal2 -2.0 [expr {$mirror_y + 6.35}] 2.0 [expr {$mirror_y + 6.55}]
net_label S4 metal2 -2.0 [expr {$mirror_y - 6.55}] 2.0 [expr {$mirror_y - 6.35}]

select top cell
puts "error_amp bbox [box values]"
save error_amp
gds write error_amp
quit -noprompt
