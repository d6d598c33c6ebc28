source [file join [file dirname [info script]] figures.tcl]

# SETTLES: 4 uA peak at 3 us, 1.7 uA from 10 us on, 1.5 uA more drawn by the core
set settles [figures bias_start settles]
test settles-bias {the final value, not the peak} {near [dict get $settles ibias_ua] 1.7 0.001} 1
test settles-supply {} {near [dict get $settles isupply_ua] 3.2 0.001} 1

# COLLAPSES: 2 uA until 15 us, then falls to 0.2 uA
set collapses [figures bias_start collapses]
test collapses-bias {} {near [dict get $collapses ibias_ua] 0.2 0.001} 1
test collapses-supply {} {near [dict get $collapses isupply_ua] 1.7 0.001} 1

# MISSING SENSE SOURCE MUST NOT GIVE FIGURES
set nosense [figures bias_start no_sense]
test no-sense {} {
    list [dict exists $nosense ibias_ua] [string match *failed* [dict get $nosense log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
