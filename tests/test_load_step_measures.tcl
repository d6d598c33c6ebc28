package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

# Runs a case deck through ngspice and returns its figures as a dict.
proc figures {name} {
    set deck [file join $::cases load_step_$name.sp]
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

# DIP: 1.203 V at the step, 1.118 V low, 1.240 V high after the release
set dip [figures dip]
test dip-undershoot {the earlier 200 mV dip is outside the window} {near [dict get $dip undershoot_mv] 85.0 0.01} 1
test dip-overshoot {} {near [dict get $dip overshoot_mv] 37.0 0.01} 1

# RISE: up 60 mV then down 15 mV after the step, down 30 mV then up 22 mV after the release
set rise [figures rise]
test rise-undershoot {the dip, not the larger rise} {near [dict get $rise undershoot_mv] 15.0 0.01} 1
test rise-overshoot {the rise, not the larger dip} {near [dict get $rise overshoot_mv] 22.0 0.01} 1

# MISSING OUTPUT MUST NOT GIVE FIGURES
set nooutput [figures no_output]
test no-output {} {
    list [dict exists $nooutput undershoot_mv] [dict exists $nooutput overshoot_mv] \
        [string match *failed* [dict get $nooutput log]]
} {0 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
