source [file join [file dirname [info script]] figures.tcl]

# EQUAL UNITS: FB at exactly 5/6, 1.333 uA through 900 kohm and the source
set exact [figures divider exact]
test exact-ratio {} {near [dict get $exact ratio_error_pct] 0.0 1e-6} 1
test exact-current {} {near [dict get $exact divider_current_ua] 1.3332 0.001} 1

# TOP UNIT 3 % HIGH: FB low by 1 - 6/6.03 = 0.4975 %
set top [figures divider top_high]
test top-high {} {near [dict get $top ratio_error_pct] 0.4975 0.001} 1

# LOWER UNITS 1 % HIGH: FB high by (5.05/6.05)/(5/6) - 1 = 0.1653 %, printed as a magnitude
set bottom [figures divider bottom_high]
test bottom-high {} {near [dict get $bottom ratio_error_pct] 0.1653 0.001} 1

# FB NOT DRIVEN BY THE DIVIDER MUST NOT GIVE A FIGURE
set nofb [figures divider no_fb]
test no-fb {} {
    list [dict exists $nofb ratio] [dict exists $nofb ratio_error_pct]
} {0 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
