source [file join [file dirname [info script]] figures.tcl]

# NOMINAL: 400 pF with 2 ohm in series
set nominal [figures output_cap nominal]
test nominal-cout {} {near [dict get $nominal cout_pf] 400.0 0.1} 1

# HALF: 200 pF with 0.5 ohm, the resistor on the other side
set half [figures output_cap half]
test half-cout {} {near [dict get $half cout_pf] 200.0 0.05} 1

# NO AC DRIVE MUST NOT GIVE FIGURES
set nodrive [figures output_cap no_drive]
test no-drive {} {
    list [dict exists $nodrive cout_pf] [string match *Error* [dict get $nodrive log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
