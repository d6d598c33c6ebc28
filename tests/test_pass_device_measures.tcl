source [file join [file dirname [info script]] figures.tcl]

# SQUARE LAW: 8 mA/V^2 above 0.5 V, from 1.8 V
set squarelaw [figures pass_device square_law]
test square-law {} {near [dict get $squarelaw vsg_2ma_v] 1.0 0.001} 1

# GATE-CONTROLLED RESISTOR: linear in Vsg and Vsd, from 1.7 V
set resistive [figures pass_device resistive]
test resistive {} {near [dict get $resistive vsg_2ma_v] 0.8 0.001} 1

# A DEVICE THAT NEVER REACHES 2 MA MUST NOT GIVE A FIGURE
set weak [figures pass_device too_weak]
test too-weak {} {
    list [dict exists $weak vsg_2ma_v] [string match *failed* [dict get $weak log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
