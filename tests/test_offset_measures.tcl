package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

# Runs a case deck through ngspice and returns its figures as a dict.
proc figures {name} {
    set deck [file join $::cases offset_$name.sp]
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

# POSITIVE: O1 above INP, 2.5 mV to 1.5 mV over the window
set positive [figures positive]
test positive-offset {} {near [dict get $positive vos_mv] 2.0 0.001} 1

# NEGATIVE: O1 below INP, which ramps to 0.9 V with the supply
set negative [figures negative]
test negative-offset {} {near [dict get $negative vos_mv] -1.25 0.001} 1

# MISSING OUTPUT MUST NOT GIVE FIGURES
set nooutput [figures no_output]
test no-output {} {
    list [dict exists $nooutput vos_mv] [string match *failed* [dict get $nooutput log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
