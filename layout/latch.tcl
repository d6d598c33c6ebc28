drc off
units microns
snap internal
load latch_draft -force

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
# One p-tap ring holds the nfet row, one n-tap ring in an n-well the pfet row, with a channel
# of metal3 tracks between them. Devices sit in columns 2.2 um apart, mirrored about x = 0,
# with the INP side on the left. Every terminal off the rails drops on metal2 to its track at
# 0.8 um left of its column, on the column, or 0.8 um right of it, so drops of neighbouring
# columns keep 0.6 um, which clears a via2 pad. The nfet and the pfet of one column share a
# drop only where they share the net, or where their tracks do not overlap (INP lies below
# the pfets' clk track).
set pitch 2.2
set nfet_y 1.0
set nring_top 6.4
set track_base [expr {$nring_top + 1.0}]
set ring_left -26.0
set ring_right 21.8
set edge_left -27.0
set edge_right 22.8

# Mirror nets share a track. outp and outn lie between two clk tracks, so that each has the
# other on one side and clk on the other. With a signal track beside only one of them their
# extracted loads differed, which the StrongARM turns into offset.
set tracks {
    {INP INN} tail {xp xn} clk outp outn clk/p {outpb outnb clkb}
    {setb resetb LCLK} {s1 r1} q qb {qd CMP}
}
set track_ends [dict create]
set pring_bottom [expr {$track_base + [llength $tracks]}]
set pfet_y [expr {$pring_bottom + 0.6}]
set pring_top [expr {$pfet_y + 3.2}]

proc track_y {key} {
    global tracks track_base
    set index 0
    foreach group $tracks {
        if {$key in $group} {
            return [expr {$track_base + $index}]
        }
        incr index
    }
    error "no track for $key"
}

# One metal2 drop from x y to the net's track. The pfets reach clk on the upper clk track.
proc drop {net type x y} {
    global track_ends
    set key $net
    if {$net eq "clk" && $type eq "p"} {
        set key clk/p
    }
    set end [track_y $key]
    vwire metal2 $x $y $end 0.26
    via2 $x $end
    if {[dict exists $track_ends $key]} {
        lassign [dict get $track_ends $key] low high
        dict set track_ends $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_ends $key [list $x $x]
    }
}

# A device centred on x. Its left and right contact columns go to the rail on metal1 or
# sideways on metal2 to a drop 0.8 um from the centre. The gate is reached by a via1 on the
# generator's pad, shifted away from the diffusion to keep its spacing to the columns.
proc transistor {name type model width length x left gate right} {
    global nfet_y pfet_y pring_top
    set half [expr {0.22 + ($length - 0.15) / 2.0}]
    if {$type eq "n"} {
        set corner_x [expr {$x - 0.365 - ($length - 0.15) / 2.0}]
        device $name $model $corner_x $nfet_y w $width l $length nf 1 guard 0 topc 1 botc 0
        set middle [expr {$nfet_y + 0.13 + $width / 2.0}]
        set pad_y [expr {$nfet_y + $width + 0.405}]
        set rail VSS
        set rail_y 0.0
        rect metal1 [expr {$x - 0.145}] [expr {$pad_y - 0.115}] [expr {$x + 0.145}] [expr {$pad_y + 0.25}]
        set via_y [expr {$pad_y + 0.085}]
    } else {
        set corner_x [expr {$x - 0.545 - ($length - 0.15) / 2.0}]
        device $name $model $corner_x $pfet_y w $width l $length nf 1 guard 0 topc 0 botc 1
        set middle [expr {$pfet_y + 0.5 + $width / 2.0}]
        set pad_y [expr {$pfet_y + 0.18}]
        set rail VIN
        set rail_y $pring_top
        rect metal1 [expr {$x - 0.145}] [expr {$pad_y - 0.25}] [expr {$x + 0.145}] [expr {$pad_y + 0.115}]
        set via_y [expr {$pad_y - 0.085}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$via_y - 0.13}] [expr {$x + 0.13}] [expr {$via_y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$via_y - 0.2}] [expr {$x + 0.13}] [expr {$via_y + 0.2}]
    drop $gate $type $x $via_y
    foreach net [list $left $right] side {-1 1} {
        set column [expr {$x + $side * $half}]
        if {$net eq $rail} {
            vwire metal1 $column $middle $rail_y 0.23
        } else {
            set drop_x [expr {$x + $side * 0.8}]
            via1 $column $middle
            hwire metal2 $column $drop_x $middle 0.26
            drop $net $type $drop_x $middle
        }
    }
}

# Dummy with gate, source and drain on one metal1 plate to its rail. Its gate contact is
# turned to the rail side and its diffusion lines up with the row.
proc dummy {name type model width length x} {
    global nfet_y pfet_y pring_top
    set half [expr {0.22 + ($length - 0.15) / 2.0 + 0.115}]
    if {$type eq "n"} {
        set corner_x [expr {$x - 0.365 - ($length - 0.15) / 2.0}]
        device $name $model $corner_x [expr {$nfet_y - 0.31}] w $width l $length nf 1 guard 0 topc 0 botc 1
        rect metal1 [expr {$x - $half}] 0.0 [expr {$x + $half}] [expr {$nfet_y + 0.3}]
    } else {
        set corner_x [expr {$x - 0.545 - ($length - 0.15) / 2.0}]
        device $name $model $corner_x [expr {$pfet_y + 0.19}] w $width l $length nf 1 guard 0 topc 1 botc 0
        rect metal1 [expr {$x - $half}] [expr {$pfet_y + 0.3 + $width}] [expr {$x + $half}] $pring_top
    }
}

# DEVICES
# Left half from the centre out, each with its mirror image on the right. Nets are given
# outer side, gate, inner side.
set models [dict create nfet sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8]
set halves {
    1 n XMinp XMinn lvt 4 0.5 {xp INP tail} {xn INN tail}
    1 p XMrxp XMrxn pfet 0.84 0.15 {xp clk VIN} {xn clk VIN}
    2 n XDin0 XDin1 lvt 4 0.5 {} {}
    2 p XMrop XMron pfet 0.84 0.15 {outp clk VIN} {outn clk VIN}
    3 n XMcnp XMcnn nfet 1 0.15 {outp outn xp} {outn outp xn}
    3 p XMcpp XMcpn pfet 1 0.15 {outp outn VIN} {outn outp VIN}
    4 n XDcn0 XDcn1 nfet 1 0.15 {} {}
    4 p XDcp0 XDcp1 pfet 1 0.15 {} {}
    5 n XMi1na XMi1nb nfet 0.42 0.15 {outpb outp VSS} {outnb outn VSS}
    5 p XMi1pa XMi1pb pfet 0.42 0.15 {outpb outp VIN} {outnb outn VIN}
    6 n XMi2na XMi2nb nfet 0.42 0.15 {setb outpb VSS} {resetb outnb VSS}
    6 p XMi2pa XMi2pb pfet 0.84 0.15 {setb outpb VIN} {resetb outnb VIN}
    7 n XMs1n XMr1n nfet 0.84 0.15 {VSS setb s1} {VSS resetb r1}
    7 p XMs1p XMr1p pfet 0.84 0.15 {q setb VIN} {qb resetb VIN}
    8 n XMs2n XMr2n nfet 0.84 0.15 {q qb s1} {qb q r1}
    8 p XMs2p XMr2p pfet 0.84 0.15 {q qb VIN} {qb q VIN}
    9 n XMdn XMon nfet 0.5 0.15 {qd q VSS} {CMP qb VSS}
    9 p XMdp XMop pfet 1 0.15 {qd q VIN} {CMP qb VIN}
}
foreach {column type left_name right_name kind width length left_nets right_nets} $halves {
    set model [dict get $models $kind]
    set x [expr {$column * $pitch}]
    if {$left_nets eq ""} {
        dummy $left_name $type $model $width $length -$x
        dummy $right_name $type $model $width $length $x
    } else {
        transistor $left_name $type $model $width $length -$x {*}$left_nets
        lassign $right_nets outer gate inner
        transistor $right_name $type $model $width $length $x $inner $gate $outer
    }
}

# tail on the centre line
transistor XMtail n [dict get $models nfet] 2 0.15 0.0 VSS clk tail

# clock buffer at the left end
transistor XMbn2 n [dict get $models nfet] 1 0.15 [expr {-10 * $pitch}] clk clkb VSS
transistor XMbp2 p [dict get $models pfet] 2 0.15 [expr {-10 * $pitch}] clk clkb VIN
transistor XMbn1 n [dict get $models nfet] 0.42 0.15 [expr {-11 * $pitch}] clkb LCLK VSS
transistor XMbp1 p [dict get $models pfet] 0.84 0.15 [expr {-11 * $pitch}] clkb LCLK VIN

# RINGS
ring psd psc $ring_left 0.0 $ring_right $nring_top
ring nsd nsc $ring_left $pring_bottom $ring_right $pring_top
rect nwell [expr {$ring_left - 0.4}] [expr {$pring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$pring_top + 0.4}]

# CHANNEL
# The two clk tracks meet on the clock buffer's drain drop and run the full width, so that
# both halves cross the same clk. INP and INN end in short stubs for their pins, clear of the
# clock buffer.
set clk_x [expr {-10 * $pitch - 0.8}]
vwire metal2 $clk_x [track_y clk] [track_y clk/p] 0.26
set extents [dict create INP {-4.4 -2.2} INN {2.2 4.4} LCLK [list $edge_left $edge_left] \
    CMP [list $edge_right $edge_right] clk [list $clk_x $edge_right] clk/p [list $clk_x $edge_right]]
dict for {key ends} $track_ends {
    lassign $ends low high
    if {[dict exists $extents $key]} {
        lassign [dict get $extents $key] start end
        set low [expr {min($low, $start)}]
        set high [expr {max($high, $end)}]
    }
    hwire metal3 [expr {$low - 0.3}] [expr {$high + 0.3}] [track_y $key] 0.4
}

# FLATTEN
# The draft stays loaded, as in error_amp.tcl.
flatten latch
load latch

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label VIN metal1 -1.0 [expr {$pring_top - 0.1}] 1.0 [expr {$pring_top + 0.1}]
port_label VSS metal1 -1.0 -0.1 1.0 0.1
port_label LCLK metal3 [expr {$edge_left - 0.3}] [expr {[track_y LCLK] - 0.2}] [expr {$edge_left + 0.7}] [expr {[track_y LCLK] + 0.2}]
port_label INP metal3 -4.7 [expr {[track_y INP] - 0.2}] -3.7 [expr {[track_y INP] + 0.2}]
port_label INN metal3 3.7 [expr {[track_y INN] - 0.2}] 4.7 [expr {[track_y INN] + 0.2}]
port_label CMP metal3 [expr {$edge_right - 0.7}] [expr {[track_y CMP] - 0.2}] [expr {$edge_right + 0.3}] [expr {[track_y CMP] + 0.2}]

select top cell
puts "latch bbox [box values]"
save latch
gds write latch
quit -noprompt
