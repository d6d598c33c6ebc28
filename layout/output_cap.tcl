drc off
units microns
snap internal
load output_cap_draft -force

proc draw {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# CAPACITOR ARRAY
# 15 x 15 units of 30 x 30 um, the largest plate the generator draws. Each column's top
# plates share a metal4 stub 0.73 um left of the column centre, and its bottom plates a
# metal4 strip on via3 at the right edge. Both stick out 0.6 um past the array, so only the
# top-plate stubs are lengthened to the VOUT bus below.
set columns 15
set rows 15
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC w 30 l 30 nx $columns ny $rows
select cell XC
lassign [box values] cap_left cap_bottom cap_right cap_top
select clear
set unit_pitch 33.06
set cap_x [expr {($cap_left + $cap_right) / 2.0}]
set first_stub [expr {$cap_x - ($columns - 1) / 2.0 * $unit_pitch - 0.73}]
set bus_top [expr {$cap_bottom - 1.0}]
set bus_bottom [expr {$bus_top - 6.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_stub + $column * $unit_pitch}]
    draw metal4 [expr {$x - 0.26}] $bus_top [expr {$x + 0.26}] $cap_bottom
}

# VOUT
# A 6 um metal4 bus under the whole array carries the load current's ripple.
draw metal4 $cap_left $bus_bottom $cap_right $bus_top

# VSS
# The generator leaves neighbouring columns' bottom plates apart, so one metal3 sheet joins them.
set plate_bottom [expr {$cap_bottom + 0.6}]
set plate_top [expr {$cap_top - 0.6}]
draw metal3 $cap_left $plate_bottom $cap_right $plate_top

# FLATTEN
flatten output_cap
load output_cap

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
port_label VOUT metal4 $cap_left $bus_bottom [expr {$cap_left + 10.0}] $bus_top
port_label VSS metal3 [expr {$cap_right - 10.0}] [expr {$plate_top - 10.0}] $cap_right $plate_top

select top cell
puts "output_cap bbox [box values]"
save output_cap
gds write output_cap
quit -noprompt
