source [file join [file dirname [info script]] figures.tcl]

# NOMINAL: 3 kohm and 65 pF, resistor on the G side
set nominal [figures miller nominal]
test nominal-rz {} {near [dict get $nominal rz_kohm] 3.0 0.001} 1
test nominal-cc {} {near [dict get $nominal cc_pf] 65.0 0.01} 1

# SMALL: 1.2 kohm and 20 pF, capacitor on the G side
set small [figures miller small]
test small-rz {} {near [dict get $small rz_kohm] 1.2 0.001} 1
test small-cc {} {near [dict get $small cc_pf] 20.0 0.01} 1

# NO AC DRIVE MUST NOT GIVE FIGURES
set nodrive [figures miller no_drive]
test no-drive {} {
    list [dict exists $nodrive rz_kohm] [dict exists $nodrive cc_pf] \
        [string match *Error* [dict get $nodrive log]]
} {0 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
