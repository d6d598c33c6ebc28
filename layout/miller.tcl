drc off
units microns
snap internal
load miller_draft -force

proc draw {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc place {x y} {
    set x [format %.3fum $x]
    set y [format %.3fum $y]
    box $x $y $x $y
}

# COMPENSATION CAPACITOR
# 17 units of 30 x 30 um, as a 6 x 2 array with a 5 x 1 row above its left five columns. The
# upper right slot stays empty. In the array the generator joins each column's top plates with
# a metal4 stub at the column centre and its bottom plates with a metal4 strip on via3 at its
# right edge. Both stick out 0.6 um above and below the array, so only the top-plate stubs are
# lengthened to reach the Z bus.
set unit_pitch 33.06
set row_pitch 31.6
place 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w 30 l 30 nx 6 ny 2
select cell XCC
lassign [box values] cap_left cap_bottom cap_right cap_top
select clear
set cap_x [expr {($cap_left + $cap_right) / 2.0}]
set first_stub [expr {$cap_x - 83.38}]
set bus_top [expr {$cap_bottom - 1.0}]
set bus_bottom [expr {$bus_top - 4.0}]
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$first_stub + $column * $unit_pitch}]
    draw metal4 [expr {$x - 0.26}] $bus_top [expr {$x + 0.26}] $cap_bottom
}

# UPPER ROW
# A single row gets no stubs from the generator, so each top plate is tied across the 1.2 um
# gap to the stub of the column below.
place -$unit_pitch $row_pitch
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCD w 30 l 30 nx 5 ny 1
select cell XCD
lassign [box values] row_left row_bottom row_right row_top
select clear
set array_top [expr {$cap_top - 0.6}]
for {set column 0} {$column < 5} {incr column} {
    set x [expr {$first_stub + $column * $unit_pitch}]
    draw metal4 [expr {$x - 0.26}] [expr {$array_top - 0.4}] [expr {$x + 0.26}] [expr {$row_bottom + 1.0}]
}

# VOUT
# The generator leaves neighbouring columns' bottom plates apart, so one metal3 sheet joins them.
set plate_bottom [expr {$cap_bottom + 0.6}]
draw metal3 $cap_left $plate_bottom $cap_right $array_top
draw metal3 $cap_left $array_top $row_right $row_top

# NULLING RESISTOR
# Two strips of l=37 stacked in one ring, XRZB below with Z at its lower end, XRZA above
# with G at its upper end. The p-tap ring has metal1 on its lower side only, so G leaves on
# metal1 over the upper side.
place [expr {$cap_left - 8.0}] [expr {$cap_bottom + 1.0}]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 XRZ w 2.85 l 37 m 2 guard 1 viagb 100
select cell XRZ
lassign [box values] res_left res_bottom res_right res_top
select clear
set res_x [expr {($res_left + $res_right) / 2.0}]
set res_y [expr {($res_bottom + $res_top) / 2.0}]
set contact_y 40.34
set ring_y 41.985

# ZM: metal1 across the facing contacts
draw metal1 [expr {$res_x - 1.405}] [expr {$res_y - 2.365}] [expr {$res_x + 1.405}] [expr {$res_y + 2.365}]

# Z: metal4 bus on the top-plate stubs, reached from the resistor through a via stack
draw metal4 [expr {$res_x - 1.5}] $bus_bottom $cap_right $bus_top

set pad_y [expr {$res_y - $contact_y}]
draw metal2 [expr {$res_x - 1.3}] [expr {$bus_bottom + 0.2}] [expr {$res_x + 1.3}] [expr {$pad_y + 0.9}]
draw via1 [expr {$res_x - 1.1}] [expr {$pad_y - 0.7}] [expr {$res_x + 1.1}] [expr {$pad_y + 0.7}]
draw metal3 [expr {$res_x - 1.3}] [expr {$bus_bottom + 0.2}] [expr {$res_x + 1.3}] [expr {$bus_top - 0.2}]
draw via2 [expr {$res_x - 1.0}] [expr {$bus_bottom + 0.5}] [expr {$res_x + 1.0}] [expr {$bus_bottom + 1.5}]
draw via3 [expr {$res_x - 1.0}] [expr {$bus_top - 1.6}] [expr {$res_x + 1.0}] [expr {$bus_top - 0.5}]

# G: metal1 from the upper contact out over the ring
set gate_y [expr {$res_y + $contact_y}]
draw metal1 [expr {$res_x - 1.4}] [expr {$gate_y - 0.5}] [expr {$res_x + 1.4}] [expr {$res_y + $ring_y + 2.5}]

# FLATTEN
flatten miller
load miller
cellname delete miller_draft

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label G metal1 [expr {$res_x - 1.4}] [expr {$res_y + $ring_y + 0.5}] [expr {$res_x + 1.4}] [expr {$res_y + $ring_y + 2.5}]
port_label VOUT metal3 [expr {$cap_right - 5.0}] [expr {$array_top - 5.0}] $cap_right $array_top
port_label VSS metal1 [expr {$res_x - 1.9}] [expr {$res_y - $ring_y - 0.1}] [expr {$res_x + 1.9}] [expr {$res_y - $ring_y + 0.1}]

select top cell
puts "miller bbox [box values]"
save miller
gds write miller
quit -noprompt
