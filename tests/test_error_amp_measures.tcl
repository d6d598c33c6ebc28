source [file join [file dirname [info script]] figures.tcl]

# KNOWN HEADROOM: D1 0.60 V over TAIL 0.39 V in the window
set known [figures error_amp known]
test known-headroom {} {near [dict get $known pair_vds_mv] 210.0 0.5} 1

# REVERSED: D1 below TAIL gives the same magnitude, negative
set reversed [figures error_amp reversed]
test reversed-sign {} {near [dict get $reversed pair_vds_mv] -210.0 0.5} 1

# MISSING TAIL PROBE MUST NOT GIVE A FIGURE
set notail [figures error_amp no_tail]
test no-tail-probe {} {
    list [dict exists $notail pair_vds_mv] [string match *failed* [dict get $notail log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
