source [file join [file dirname [info script]] figures.tcl]

# POSITIVE: O1 above INP, 2.5 mV to 1.5 mV over the window
set positive [figures offset positive]
test positive-offset {} {near [dict get $positive vos_mv] 2.0 0.001} 1

# NEGATIVE: O1 below INP, which ramps to 0.9 V with the supply
set negative [figures offset negative]
test negative-offset {} {near [dict get $negative vos_mv] -1.25 0.001} 1

# MISSING OUTPUT MUST NOT GIVE FIGURES
set nooutput [figures offset no_output]
test no-output {} {
    list [dict exists $nooutput vos_mv] [string match *failed* [dict get $nooutput log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
