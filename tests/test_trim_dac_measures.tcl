source [file join [file dirname [info script]] figures.tcl]

# SHORT STEP EARLY: the worst step is a negative one, before a smaller long step
set early [figures trim_dac early]
test early-lsb {80 nA * 62.75 / 63} {near [dict get $early lsb_na] 79.683 0.005} 1
test early-dnl {0.55 * 63 / 62.75 - 1, by magnitude} {near [dict get $early dnl_lsb] 0.4478 0.0005} 1

# LONG STEP LATE: the worst step comes after a smaller short step
set late [figures trim_dac late]
test late-lsb {80 nA * 63.45 / 63} {near [dict get $late lsb_na] 80.571 0.005} 1
test late-dnl {1.6 * 63 / 63.45 - 1} {near [dict get $late dnl_lsb] 0.5887 0.0005} 1

# MISSING CURRENTS MUST NOT GIVE FIGURES
set nosense [figures trim_dac no_sense]
test no-sense {O1 held by a source without the expected name} {
    list [dict exists $nosense lsb_na] [dict exists $nosense dnl_lsb] [string match *failed* [dict get $nosense log]]
} {0 0 1}

set open [figures trim_dac open_o1]
test open-o1 {the O1 pin sinks nothing while D1 still steps} {
    list [dict exists $open lsb_na] [dict exists $open dnl_lsb] [string match *failed* [dict get $open log]]
} {0 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
