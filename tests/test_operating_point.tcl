source [file join [file dirname [info script]] figures.tcl]

# BOUND
# 1% of 1.2 V is 12 mV: 10 mV under runs, 15 mV under or over stops.
foreach {name vout} {vout_1v2 1.2 vout_1v19 1.19} {
    set result [figures operating_point $name]
    test $name-runs {} {
        list [dict get $result status] [near [dict get $result vout_op_v] $vout 1e-5] [dict exists $result figure]
    } {0 1 1}
}
foreach name {vout_1v185 vout_1v215} {
    test $name-stops {} {stopped_at_operating_point [figures operating_point $name] figure} 1
}

# FALSE STATE AND MISSING OUTPUT
set false_op [figures operating_point false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {} {stopped_at_operating_point $false_op figure} 1
test no-output-stops {} {stopped_at_operating_point [figures operating_point no_output] figure} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
