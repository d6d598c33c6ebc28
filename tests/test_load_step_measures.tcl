source [file join [file dirname [info script]] figures.tcl]

# DIP: 1.203 V at the step, 1.118 V low, 1.240 V high after the release
set dip [figures load_step dip]
test dip-undershoot {the earlier 200 mV dip is outside the window} {near [dict get $dip undershoot_mv] 85.0 0.01} 1
test dip-overshoot {} {near [dict get $dip overshoot_mv] 37.0 0.01} 1

# RISE: up 60 mV then down 15 mV after the step, down 30 mV then up 22 mV after the release
set rise [figures load_step rise]
test rise-undershoot {the dip, not the larger rise} {near [dict get $rise undershoot_mv] 15.0 0.01} 1
test rise-overshoot {the rise, not the larger dip} {near [dict get $rise overshoot_mv] 22.0 0.01} 1

# MISSING OUTPUT MUST NOT GIVE FIGURES
set nooutput [figures load_step no_output]
test no-output {} {
    list [dict exists $nooutput undershoot_mv] [dict exists $nooutput overshoot_mv] \
        [string match *failed* [dict get $nooutput log]]
} {0 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
