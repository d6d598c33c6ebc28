drc off
units microns
snap internal
load cal_switches_draft -force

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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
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

# Places a kit device with the lower left corner of its bounding box at x y
proc device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# FLOOR PLAN
# From the bottom: the nfet row in a p-tap ring, a channel of metal3 tracks, the pfet row in
# an n-tap ring. Every device has a lane of its own, nfets and pfets taking turns, so that no
# two drops into the channel share an x. The control buffers are on the left with CAL and EQ,
# the switches on the right where O1, D1, G and the inputs leave.
set nfet_y 0.0
set nfet_ring_bottom [expr {$nfet_y - 0.6}]
set nfet_ring_top [expr {$nfet_y + 13.2}]
set tracks {CAL EQ calb cali eqb eqi D1 O1 G INP FBIN VREF}
set left_ports {CAL EQ}
set right_ports {D1 O1 G INP FBIN VREF}
set channel_y [expr {$nfet_ring_top + 1.2}]
set pfet_ring_bottom [expr {$channel_y + [llength $tracks] - 1 + 1.2}]
set pfet_y [expr {$pfet_ring_bottom + 0.6}]
set pfet_ring_top [expr {$pfet_y + 13.6}]
set lane_gap 0.9
set drops {}
set track_ends [dict create]

proc track_y {net} {
    global tracks channel_y
    expr {$channel_y + [lsearch -exact $tracks $net]}
}

# One metal2 drop from a terminal at x y: VSS down to the nfet ring, VIN up to the pfet ring,
# any other net to its channel track
proc drop {net x y} {
    global nfet_ring_bottom pfet_ring_top drops track_ends
    if {$net eq "VSS"} {
        set end $nfet_ring_bottom
        via1 $x $end
    } elseif {$net eq "VIN"} {
        set end $pfet_ring_top
        via1 $x $end
    } else {
        set end [track_y $net]
        via2 $x $end
        if {[dict exists $track_ends $net]} {
            lassign [dict get $track_ends $net] low high
            dict set track_ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set track_ends $net [list $x $x]
        }
    }
    vwire metal2 $x $y $end 0.26
    lappend drops [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
}

# DEVICES
# Single-finger devices have their gate contact on the channel side and their source and
# drain taken 0.6 um sideways on metal2 before they drop. Offsets are from the corner of the
# generator's bounding box and hold for any W and L.
proc single_device {name type model width length x left gate right} {
    global nfet_y pfet_y
    set pitch [expr {$length + 0.29}]
    if {$type eq "n"} {
        set y $nfet_y
        device $name $model $x $y w $width l $length nf 1 guard 0 topc 1 botc 0
        set left_x [expr {$x + 0.145}]
        set middle [expr {$y + 0.13 + $width / 2.0}]
        set gate_y [expr {$y + $width + 0.505}]
    } else {
        set y $pfet_y
        device $name $model $x $y w $width l $length nf 1 guard 0 topc 0 botc 1
        set left_x [expr {$x + 0.325}]
        set middle [expr {$y + 0.5 + $width / 2.0}]
        set gate_y [expr {$y + 0.08}]
    }
    set right_x [expr {$left_x + $pitch}]
    set gate_x [expr {$left_x + $pitch / 2.0}]
    via1 $left_x $middle
    via1 $right_x $middle
    hwire metal2 [expr {$left_x - 0.6}] $left_x $middle 0.26
    hwire metal2 $right_x [expr {$right_x + 0.6}] $middle 0.26
    drop $left [expr {$left_x - 0.6}] $middle
    drop $right [expr {$right_x + 0.6}] $middle
    via1 $gate_x $gate_y
    drop $gate $gate_x $gate_y
}

# Lane bounds of a single-finger device, as offsets from its corner
proc single_lane {type length} {
    set first [expr {$type eq "n" ? 0.145 : 0.325}]
    list [expr {$first - 0.6}] [expr {$first + $length + 0.29 + 0.6}]
}

# O1-G pfet
# W=24 L=0.3 as two fingers of 12, G on the outer columns and O1 on the shared one, which
# keeps the junction on O1 small. L=0.3 lets both gates take a contact at the channel side,
# and a metal1 bar joins them and runs out to the gate drop beyond the right column.
proc o1g_pfet {x} {
    global pfet_y
    set width 12
    device XMogp sky130_fd_pr__pfet_01v8 $x $pfet_y w $width l 0.3 nf 2 guard 0 topc 0 botc 1
    set columns [list [expr {$x + 0.325}] [expr {$x + 0.915}] [expr {$x + 1.505}]]
    lassign $columns outer_left shared outer_right
    set upper [expr {$pfet_y + 0.5 + 0.75 * $width}]
    set lower [expr {$pfet_y + 0.5 + 0.25 * $width}]
    via1 $outer_left $upper
    via1 $outer_right $upper
    hwire metal2 [expr {$outer_left - 0.6}] $outer_right $upper 0.26
    drop G [expr {$outer_left - 0.6}] $upper
    via1 $shared $lower
    drop O1 $shared $lower
    set gate_x [expr {$outer_right + 0.6}]
    rect metal1 [expr {$x + 0.475}] [expr {$pfet_y + 0.065}] [expr {$gate_x + 0.13}] [expr {$pfet_y + 0.295}]
    via1 $gate_x [expr {$pfet_y + 0.08}]
    drop cali $gate_x [expr {$pfet_y + 0.08}]
}

# ROWS
# Inverters CAL to calb to cali and EQ to eqb to eqi, then the equalizer, the O1-G gate with
# the G pull-up beside it, and the INP mux. Each entry: name, row, model, W, L, left, gate,
# right. XMogp is drawn by its own procedure.
set lanes {
    XMcan1 n sky130_fd_pr__nfet_01v8 1 0.15 VSS CAL calb
    XMcap1 p sky130_fd_pr__pfet_01v8 2 0.15 VIN CAL calb
    XMcan2 n sky130_fd_pr__nfet_01v8 1 0.15 VSS calb cali
    XMcap2 p sky130_fd_pr__pfet_01v8 2 0.15 VIN calb cali
    XMeqn1 n sky130_fd_pr__nfet_01v8 0.42 0.15 VSS EQ eqb
    XMeqp1 p sky130_fd_pr__pfet_01v8 0.84 0.15 VIN EQ eqb
    XMeqn2 n sky130_fd_pr__nfet_01v8 0.42 0.15 VSS eqb eqi
    XMeqp2 p sky130_fd_pr__pfet_01v8 0.84 0.15 VIN eqb eqi
    XMeqn n sky130_fd_pr__nfet_01v8_lvt 1 0.15 O1 eqi D1
    XMeqp p sky130_fd_pr__pfet_01v8 2 0.15 O1 eqb D1
    XMogn n sky130_fd_pr__nfet_01v8_lvt 12 0.15 O1 calb G
    XMogp p sky130_fd_pr__pfet_01v8 24 0.3 G cali O1
    XMpull p sky130_fd_pr__pfet_01v8_lvt 4 0.35 G calb VIN
    XMfbn n sky130_fd_pr__nfet_01v8_lvt 4 0.15 FBIN calb INP
    XMfbp p sky130_fd_pr__pfet_01v8 8 0.15 FBIN cali INP
    XMrfn n sky130_fd_pr__nfet_01v8_lvt 4 0.15 INP cali VREF
    XMrfp p sky130_fd_pr__pfet_01v8 8 0.15 INP calb VREF
}
set lane_end 0.0
foreach {name type model width length left gate right} $lanes {
    if {$name eq "XMogp"} {
        set bounds {-0.275 2.105}
    } else {
        set bounds [single_lane $type $length]
    }
    lassign $bounds low high
    set x [expr {$lane_end + $lane_gap - $low}]
    if {$name eq "XMogp"} {
        o1g_pfet $x
    } else {
        single_device $name $type $model $width $length $x $left $gate $right
    }
    set lane_end [expr {$x + $high}]
}
set block_left -0.4
set block_right [expr {$lane_end + $lane_gap}]

# Every pair of drops on different nets that run side by side must clear a via2 pad.
foreach first $drops {
    foreach second $drops {
        lassign $first net_a x_a low_a high_a
        lassign $second net_b x_b low_b high_b
        if {$net_a ne $net_b && abs($x_a - $x_b) < 0.6 && $low_a < $high_b + 0.6 && $low_b < $high_a + 0.6} {
            error "drops of $net_a and $net_b too close at x $x_a and $x_b"
        }
    }
}

# RINGS
ring psd psc $block_left $nfet_ring_bottom $block_right $nfet_ring_top
ring nsd nsc $block_left $pfet_ring_bottom $block_right $pfet_ring_top
rect nwell [expr {$block_left - 0.4}] [expr {$pfet_ring_bottom - 0.4}] \
    [expr {$block_right + 0.4}] [expr {$pfet_ring_top + 0.4}]

# CHANNEL
foreach net $tracks {
    lassign [dict get $track_ends $net] low high
    if {$net in $left_ports} {set low $block_left}
    if {$net in $right_ports} {set high $block_right}
    hwire metal3 [expr {$low - 0.3}] [expr {$high + 0.3}] [track_y $net] 0.4
}

# FLATTEN
# The draft stays loaded, as in error_amp.tcl.
flatten cal_switches
load cal_switches

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label VIN metal1 2.0 [expr {$pfet_ring_top - 0.1}] 4.0 [expr {$pfet_ring_top + 0.1}]
port_label VSS metal1 2.0 [expr {$nfet_ring_bottom - 0.1}] 4.0 [expr {$nfet_ring_bottom + 0.1}]
foreach net {CAL EQ O1 G D1 FBIN VREF INP} {
    set y [track_y $net]
    if {$net in $left_ports} {
        port_label $net metal3 [expr {$block_left - 0.3}] [expr {$y - 0.2}] [expr {$block_left + 0.7}] [expr {$y + 0.2}]
    } else {
        port_label $net metal3 [expr {$block_right - 0.7}] [expr {$y - 0.2}] [expr {$block_right + 0.3}] [expr {$y + 0.2}]
    }
}

select top cell
puts "cal_switches bbox [box values]"
save cal_switches
gds write cal_switches
quit -noprompt
