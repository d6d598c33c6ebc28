drc off
units microns
snap internal
load ffrc_draft -force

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

proc via3 {x y} {
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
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

# The same, turned a quarter clockwise so that the gate length runs up the page
proc standing_device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    rotate 90
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# FLOOR PLAN
# From the bottom: Cx, its X bus, the nfet row, a channel of metal3 tracks, the pfet row.
# Every device terminal reaches its net on a metal2 drop to its track, or to its row's ring
# for VIN and VSS. The nets that only the nfet row reaches take the lowest tracks above X, so
# that the unit gate drops stay under every pfet drop.
set pfet_x 2.0
set nfet_y 35.7
set pfet_y 65.9
set channel_y 54.5
set tracks {X NBIAS NG NP DG DP O1 CAL calb FFEN ffenb}
set ports {O1 CAL FFEN NBIAS}
set pfet_ring [list [expr {$pfet_x - 0.6}] [expr {$pfet_y - 0.6}] 124.9 [expr {$pfet_y + 11.6}]]
set track_ends [dict create]

# nfet row
# The units stand on end at a 5 um pitch, so the row of thirteen is as wide as Cx.
set unit_w 3.6
set unit_l 16
set unit_pitch 5.0
set units_x 2.2
set switches_x [expr {$units_x + 13 * $unit_pitch + 1.2}]
set nfet_ring [list [expr {$units_x - 0.8}] [expr {$nfet_y - 0.8}] [expr {$switches_x + 20.26}] [expr {$nfet_y + $unit_l + 1.38}]]

proc track_y {net} {
    global tracks channel_y
    expr {$channel_y + [lsearch -exact $tracks $net]}
}

# One metal2 drop from a terminal at x y: VIN up to the pfet ring, VSS down to the nfet ring,
# any other net to its channel track
proc drop {net x y} {
    global nfet_ring pfet_ring track_ends
    if {$net eq "VIN"} {
        set end [lindex $pfet_ring 3]
        vwire metal2 $x $y $end 0.26
        via1 $x $end
    } elseif {$net eq "VSS"} {
        set end [lindex $nfet_ring 1]
        vwire metal2 $x $y $end 0.26
        via1 $x $end
    } else {
        set end [track_y $net]
        vwire metal2 $x $y $end 0.26
        via2 $x $end
        if {[dict exists $track_ends $net]} {
            lassign [dict get $track_ends $net] low high
            dict set track_ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set track_ends $net [list $x $x]
        }
    }
}

# Minimum-length switch with its source and drain taken 0.6 um sideways before they drop.
# Columns and gate pad are at fixed offsets from the corner for W up to 8.
proc switch_device {name type width x y drain gate source} {
    if {$type eq "p"} {
        device $name sky130_fd_pr__pfet_01v8 $x $y w $width l 0.15 nf 1 guard 0 topc 0 botc 1
        set left [expr {$x + 0.325}]
        set right [expr {$x + 0.765}]
        set gate_x [expr {$x + 0.545}]
        set gate_y [expr {$y + 0.08}]
        set middle [expr {$y + 0.5 + $width / 2.0}]
    } else {
        device $name sky130_fd_pr__nfet_01v8 $x $y w $width l 0.15 nf 1 guard 0 topc 1 botc 0
        set left [expr {$x + 0.145}]
        set right [expr {$x + 0.585}]
        set gate_x [expr {$x + 0.365}]
        set gate_y [expr {$y + $width + 0.505}]
        set middle [expr {$y + 0.13 + $width / 2.0}]
    }
    via1 $left $middle
    via1 $right $middle
    hwire metal2 [expr {$left - 0.6}] $left $middle 0.26
    hwire metal2 $right [expr {$right + 0.6}] $middle 0.26
    drop $source [expr {$left - 0.6}] $middle
    drop $drain [expr {$right + 0.6}] $middle
    via1 $gate_x $gate_y
    drop $gate $gate_x $gate_y
}

# FILTER CAPACITOR
# Two 30 x 30 um units side by side. With one row the generator draws no stubs outside the
# array, so the top plates get their own metal4 stubs up to the X bus, 1 um clear of the
# bottom-plate strips at the column edges.
device XCX sky130_fd_pr__cap_mim_m3_1 0 0 w 30 l 30 nx 2 ny 1
set cap_top 30.4
set cap_right 64.92
set bus_bottom [expr {$cap_top + 1.0}]
set bus_top [expr {$bus_bottom + 2.0}]
set riser_x [expr {[lindex $nfet_ring 2] + 2.0}]
rect metal4 14.2 $bus_bottom [expr {$riser_x + 0.5}] $bus_top
for {set column 0} {$column < 2} {incr column} {
    set x [expr {$column * 33.06 + 15.2}]
    rect metal4 [expr {$x - 1.0}] [expr {$cap_top - 1.0}] [expr {$x + 1.0}] $bus_bottom
}

# X up to its track on metal4, right of the nfet ring
vwire metal4 $riser_x $bus_top [track_y X] 1.0
via3 $riser_x [track_y X]
dict set track_ends X [list $riser_x $riser_x]

# VSS: a metal3 sheet joins the bottom plates and rises to the nfet ring
set tie_x [lindex $nfet_ring 0]
set tie_y [expr {[lindex $nfet_ring 1] - 0.7}]
rect metal3 0 0 $cap_right $cap_top
vwire metal3 $tie_x [expr {$cap_top - 1.0}] $tie_y 0.6
via2 $tie_x $tie_y
vwire metal2 $tie_x $tie_y [lindex $nfet_ring 1] 0.26
via1 $tie_x [lindex $nfet_ring 1]

# NFET UNITS
# Dummy, Mpf, Ms0 to Ms3, Mdf, Ms4 to Ms8, dummy. Mdf is at the row centre, and the nine
# sinks' centroid lies 0.56 of a pitch to its right. Standing, a unit has its source strip
# along the bottom edge, its drain strip along the top and a gate pad up either side 0.05 um
# inside its box, with the diffusion from 0.44 um, so the offsets follow W and L. Only the O1
# drains rise past the DP track, and the DP drop from above clears them by 4.3 um, where
# 0.57 um is needed.
set units {
    XDN0 VSS VSS XMpf DP NP XMs0 O1 NG XMs1 O1 NG XMs2 O1 NG XMs3 O1 NG XMdf DG NG
    XMs4 O1 NG XMs5 O1 NG XMs6 O1 NG XMs7 O1 NG XMs8 O1 NG XDN1 VSS VSS
}
set ring_bottom [lindex $nfet_ring 1]
set ring_top [lindex $nfet_ring 3]
set x $units_x
foreach {name drain gate} $units {
    standing_device $name sky130_fd_pr__nfet_01v8 $x $nfet_y w $unit_w l $unit_l nf 1 guard 0
    set right [expr {$x + $unit_w + 0.83}]
    set top [expr {$nfet_y + $unit_l}]
    if {$gate eq "VSS"} {
        # dummy tied to both sides of the ring
        rect metal1 [expr {$x + 0.05}] $ring_bottom $right [expr {$nfet_y + 0.35}]
        rect metal1 [expr {$x + 0.05}] [expr {$top + 0.2}] $right $ring_top
    } else {
        rect metal1 [expr {$x + 0.44}] $ring_bottom [expr {$x + $unit_w + 0.44}] [expr {$nfet_y + 0.26}]
        set drain_x [expr {$x + 0.44 + $unit_w / 2.0}]
        via1 $drain_x [expr {$top + 0.435}]
        drop $drain $drain_x [expr {$top + 0.435}]
        set gate_x [expr {$right - 0.115}]
        via1 $gate_x [expr {$top - 0.2}]
        drop $gate $gate_x [expr {$top - 0.2}]
    }
    set x [expr {$x + $unit_pitch}]
}

# NFET SWITCHES
set x $switches_x
foreach {name width drain gate source} {
    XMxn 4 DG calb X
    XMqn 1 DP CAL X
    XMngp 1 NBIAS FFEN NG
    XMngd 1 NG ffenb VSS
    XMnpp 1 NG CAL NP
    XMnpd 1 NP calb VSS
    XMcaln 0.5 calb CAL VSS
    XMenn 0.5 ffenb FFEN VSS
} {
    switch_device $name n $width $x $nfet_y $drain $gate $source
    set x [expr {$x + 2.6}]
}
ring psd psc {*}$nfet_ring

# MATCHED PFET ROW
# One hvt device of 93 fingers (W=10, L=0.5): two dummies, MfA (38), MpL (4), Md (8), MpR (4),
# MfB (37). Md is at the centre and Mp straddles it. Columns alternate between a group's
# source and its drain, starting from the source at the group's first finger. Mf's odd count
# leaves an FD column at the right end, where the lvt cascode Mc (40 fingers, FD at both
# ends) follows two pitches on, so its fingers count on as 95 to 134.
device XMF sky130_fd_pr__pfet_01v8_hvt $pfet_x $pfet_y w 10 l 0.5 nf 93 guard 0
device XMc sky130_fd_pr__pfet_01v8_lvt [expr {$pfet_x + 0.79 * 95}] $pfet_y w 10 l 0.5 nf 40 guard 0
proc column_x {k} {global pfet_x; expr {$pfet_x + 0.325 + 0.79 * $k}}
proc finger_x {k} {global pfet_x; expr {$pfet_x + 0.72 + 0.79 * $k}}
set groups {
    VIN VIN VIN 0 1 DG FD VIN 2 39 DP DP VIN 40 43 DG DG VIN 44 51
    DP DP VIN 52 55 DG FD VIN 56 92 DG O1 FD 95 134
}
set track_in_row [dict create DP 1.3 DG 2.6 O1 2.6 FD 3.9 VIN 8.0]
set column_net [dict create]

# gate bars over the contacts at both ends of every group, the dummies' bars tied to the ring
foreach {gate drain source first last} $groups {
    set x1 [expr {[finger_x $first] - 0.23}]
    set x2 [expr {[finger_x $last] + 0.23}]
    rect metal1 $x1 [expr {$pfet_y - 0.12}] $x2 [expr {$pfet_y + 0.295}]
    rect metal1 $x1 [expr {$pfet_y + 10.705}] $x2 [expr {$pfet_y + 11.12}]
    if {$gate eq "VIN"} {
        rect metal1 $x1 [lindex $pfet_ring 1] $x2 [expr {$pfet_y - 0.12}]
        rect metal1 $x1 [expr {$pfet_y + 11.12}] $x2 [lindex $pfet_ring 3]
    }
    if {$gate eq "DG"} {
        for {set k $first} {$k <= $last} {incr k 6} {
            via1 [finger_x $k] [expr {$pfet_y + 10.92}]
        }
    }
    for {set k $first} {$k <= $last + 1} {incr k} {
        dict set column_net $k [expr {($k - $first) % 2 ? $drain : $source}]
    }
}

# source and drain columns, each on its strap
dict for {k net} $column_net {
    via1 [column_x $k] [expr {$pfet_y + [dict get $track_in_row $net]}]
}
rect metal2 [expr {[lindex $pfet_ring 0] - 0.13}] [expr {$pfet_y + 6.0}] [expr {[column_x 92] + 0.13}] [expr {$pfet_y + 10.0}]
via1 [lindex $pfet_ring 0] [expr {$pfet_y + 8.0}]
hwire metal2 [expr {[column_x 3] - 0.13}] [expr {[column_x 135] + 0.13}] [expr {$pfet_y + 3.9}] 0.6
hwire metal2 [expr {[column_x 45] - 0.13}] [expr {[column_x 51] + 0.13}] [expr {$pfet_y + 2.6}] 0.5
hwire metal2 [expr {[column_x 41] - 0.13}] [expr {[column_x 55] + 0.13}] [expr {$pfet_y + 1.3}] 0.5
hwire metal2 [expr {[column_x 96] - 0.13}] [expr {[column_x 134] + 0.13}] [expr {$pfet_y + 2.6}] 0.5

# DG: the gate line over the top bars, down to the Md drains on metal3 at the row centre,
# and out to the channel beyond the last column
set dg_x [expr {$pfet_x + 108.2}]
hwire metal2 [expr {[finger_x 2] - 0.13}] [expr {$dg_x + 0.13}] [expr {$pfet_y + 10.92}] 0.4
set centre_x [column_x 48]
vwire metal3 $centre_x [expr {$pfet_y + 2.6}] [expr {$pfet_y + 10.92}] 0.6
via2 $centre_x [expr {$pfet_y + 2.6}]
via2 $centre_x [expr {$pfet_y + 10.92}]
drop DG $dg_x [expr {$pfet_y + 10.92}]

# DP: both Mp halves' bottom bars up to the DP drains, and out to the channel
foreach k {41 53} {
    via1 [finger_x $k] [expr {$pfet_y + 0.08}]
    vwire metal2 [finger_x $k] [expr {$pfet_y + 0.08}] [expr {$pfet_y + 1.3}] 0.26
}
drop DP [finger_x 41] [expr {$pfet_y + 1.3}]

# O1 from the right end of the cascode's drain strap
drop O1 [column_x 134] [expr {$pfet_y + 2.6}]

# PFET SWITCHES
set x 112.2
foreach {name width drain gate source} {
    XMxp 8 DG CAL X
    XMqp 2 DP calb X
    XMoff 1 DG FFEN VIN
    XMcalp 1 calb CAL VIN
    XMenp 1 ffenb FFEN VIN
} {
    switch_device $name p $width $x $pfet_y $drain $gate $source
    set x [expr {$x + 2.6}]
}
ring nsd nsc {*}$pfet_ring
lassign $pfet_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]

# CHANNEL
foreach net $tracks {
    lassign [dict get $track_ends $net] low high
    if {$net in $ports} {set low 0.5}
    hwire metal3 [expr {$low - 0.3}] [expr {$high + 0.3}] [track_y $net] 0.4
}

# FLATTEN
# The draft stays loaded, as in error_amp.tcl.
flatten ffrc
load ffrc

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
set vin_top [lindex $pfet_ring 3]
set vss_bottom [lindex $nfet_ring 1]
port_label VIN metal1 40.0 [expr {$vin_top - 0.1}] 42.0 [expr {$vin_top + 0.1}]
port_label VSS metal1 40.0 [expr {$vss_bottom - 0.1}] 42.0 [expr {$vss_bottom + 0.1}]
foreach net $ports {
    set y [track_y $net]
    port_label $net metal3 0.3 [expr {$y - 0.2}] 1.3 [expr {$y + 0.2}]
}

# DG is labelled but made no port, so that the extracted netlist keeps the name the
# testbench probes.
set dg_low [lindex [dict get $track_ends DG] 0]
set y [track_y DG]
box [format %.3fum $dg_low] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$dg_low + 1.0}]] [format %.3fum [expr {$y + 0.2}]]
label DG c metal3

select top cell
puts "ffrc bbox [box values]"
save ffrc
gds write ffrc
quit -noprompt
