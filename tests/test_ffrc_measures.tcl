source [file join [file dirname [info script]] figures.tcl]

# KNOWN NETWORK
# lf_match 0.6173 and hf_match 0.9619 differ, so swapped frequencies or phases show.
set known [figures ffrc known]
test known-current {10 uA through ffrc's own supply source} {near [dict get $known ffrc_current_ua] 10.0 0.001} 1
test known-o1 {the DC difference of Mf and the sink} {near [dict get $known ffrc_o1_ua] 0.5 0.001} 1
test known-lf {} {near [dict get $known ffrc_lf_match] 0.6173 0.001} 1
test known-hf {} {near [dict get $known ffrc_hf_match] 0.9619 0.001} 1
test known-corner {} {near [dict get $known ffrc_corner_khz] 795.8 1.0} 1
test known-branch {} {near [dict get $known branch_corner_khz] 491.2 0.5} 1
test known-share {} {near [dict get $known ffrc_cx_share] 0.8096 0.001} 1

# WRONG SIGN
# A reversed injection reads negative and has no corner.
set reversed [figures ffrc reversed]
test reversed-lf {} {near [dict get $reversed ffrc_lf_match] -0.6173 0.001} 1
test reversed-hf {} {near [dict get $reversed ffrc_hf_match] -0.9619 0.001} 1
test reversed-corner {} {dict exists $reversed ffrc_corner_khz} 0
test reversed-share {DG is read apart from the injection, so its sign stays} {near [dict get $reversed ffrc_cx_share] 0.8096 0.001} 1

# NO GATE NODE
# Without DG the division cannot be read and must not be printed.
set no_gate [figures ffrc no_gate]
test no-gate-share {} {dict exists $no_gate ffrc_cx_share} 0
test no-gate-hf {the other figures still read} {near [dict get $no_gate ffrc_hf_match] 0.9619 0.001} 1

# MISSING INJECTION MUST FAIL
set missing [figures ffrc no_injection]
test no-injection {} {
    list [expr {[dict get $missing status] != 0}] [dict exists $missing ffrc_lf_match] \
        [dict exists $missing ffrc_hf_match] [string match {*no injection*} [dict get $missing log]]
} {1 0 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
