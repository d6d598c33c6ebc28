package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

# Runs a case deck through ngspice and returns its figures as a dict.
proc figures {name} {
    set deck [file join $::cases bias_start_$name.sp]
    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        # ngspice exits non-zero on some errors; the log is still read
    }
    set result [dict create log $log]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} [string trim $line] -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SETTLES: 4 uA peak at 3 us, 1.7 uA from 10 us on, 1.5 uA more drawn by the core
set settles [figures settles]
test settles-bias {the final value, not the peak} {near [dict get $settles ibias_ua] 1.7 0.001} 1
test settles-supply {} {near [dict get $settles isupply_ua] 3.2 0.001} 1

# COLLAPSES: 2 uA until 15 us, then falls to 0.2 uA
set collapses [figures collapses]
test collapses-bias {} {near [dict get $collapses ibias_ua] 0.2 0.001} 1
test collapses-supply {} {near [dict get $collapses isupply_ua] 1.7 0.001} 1

# MISSING SENSE SOURCE MUST NOT GIVE FIGURES
set nosense [figures no_sense]
test no-sense {} {
    list [dict exists $nosense ibias_ua] [string match *failed* [dict get $nosense log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
