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
# VOUT at -27.5 V as in the recorded false state. The 1% bound itself is tested once on the
# shared check, in test_operating_point.tcl.
set false_op [figures load_step false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {undershoot_mv overshoot_mv}
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
