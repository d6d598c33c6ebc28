source [file join [file dirname [info script]] figures.tcl]

# KNOWN TRIP POINTS
# Decisions fall 1 mV apart, so a factor of 2, a decision read a cycle late or the input
# taken at the falling edge moves the figure by at least 0.5 mV.
set positive [figures latch offset_positive]
test positive-trip {} {near [dict get $positive latch_trip_mv] 3.5025 0.01} 1
test positive-offset {} {near [dict get $positive latch_offset_mv] 3.5025 0.01} 1
test positive-step {} {near [dict get $positive latch_step_mv] 1.0 0.01} 1

set negative [figures latch offset_negative]
test negative-trip {the sign is kept in the trip point} {near [dict get $negative latch_trip_mv] -5.4975 0.01} 1
test negative-offset {a magnitude for the row} {near [dict get $negative latch_offset_mv] 5.4975 0.01} 1

# FIRST CHANGE, NOT THE LAST
set chatter [figures latch chatter]
test chatter-first {} {near [dict get $chatter latch_trip_mv] 1.5025 0.01} 1

# REVERSED POLARITY MUST FAIL
proc failed_with {result message} {
    list [expr {[dict get $result status] != 0}] [dict exists $result latch_offset_mv] \
        [string match *$message* [dict get $result log]]
}
test reversed-comparator {} {failed_with [figures latch reversed] "first decision high"} {1 0 1}
test falling-ramp {} {failed_with [figures latch falling_ramp] "not rising"} {1 0 1}

# MISSING INPUTS MUST FAIL
test no-clock {} {failed_with [figures latch no_clock] "fewer than two rising edges"} {1 0 1}
test no-trip {} {failed_with [figures latch no_trip] "never changed state"} {1 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
