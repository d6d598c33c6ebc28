source [file join [file dirname [info script]] figures.tcl]

# KNOWN NETWORK
# 168.03 mV up and 158.03 mV down, so a swapped edge or window shows.
set known [figures line_step known]
test known-overshoot {} {near [dict get $known line_overshoot_mv] 168.03 0.05} 1
test known-undershoot {} {near [dict get $known line_undershoot_mv] 158.03 0.05} 1
test known-settled {the tracking term alone, 0.04 of 0.25 V} {near [dict get $known line_settled_mv] 10.0 0.05} 1

# MISSING OUTPUT AND FALSE OPERATING POINT
set nooutput [figures line_step no_output]
test no-output {VOUT missing stops the run at the operating point} {
    stopped_at_operating_point $nooutput {line_overshoot_mv line_undershoot_mv}
} 1
set false_op [figures line_step false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {line_overshoot_mv line_undershoot_mv}
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
