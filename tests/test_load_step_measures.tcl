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
test no-output {VOUT missing stops the run at the operating point} {
    stopped_at_operating_point $nooutput {undershoot_mv overshoot_mv}
} 1

# OPERATING POINT
# VOUT at -27.5 V as in the recorded false state, and 10 mV under, 15 mV under and 15 mV
# over 1.2 V against the 1% bound of 12 mV.
set false_op [figures load_step false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {undershoot_mv overshoot_mv}
} 1
set inside [figures load_step vout_1v19]
test vout-1v19-runs {} {list [dict get $inside status] [near [dict get $inside vout_op_v] 1.19 1e-5]} {0 1}
test vout-1v19-undershoot {the dip figures} {near [dict get $inside undershoot_mv] 85.0 0.01} 1
set low [figures load_step vout_1v185]
test vout-1v185-stops {} {stopped_at_operating_point $low {undershoot_mv overshoot_mv}} 1
set high [figures load_step vout_1v215]
test vout-1v215-stops {} {stopped_at_operating_point $high {undershoot_mv overshoot_mv}} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
