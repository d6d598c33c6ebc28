package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# Runs the case deck BENCH_NAME.sp through ngspice and returns its figures as a dict.
proc figures {bench name} {
    set deck [file join $::cases ${bench}_$name.sp]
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
