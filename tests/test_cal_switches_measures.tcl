source [file join [file dirname [info script]] figures.tcl]

# Runs that must stop: a non-zero exit, the given message and no figure at all
proc stopped {result message} {
    if {[dict get $result status] == 0} {
        return 0
    }
    if {![string match *$message* [dict get $result log]]} {
        return 0
    }
    foreach name {og_switch_kohm vsg_2ma_v vsg_50ua_v} {
        if {[dict exists $result $name]} {
            return 0
        }
    }
    return 1
}

# WORST AT THE 50 UA END
# 3.000 kohm at the last sweep point inside the range, 3.033 kohm at the next one outside.
set rising [figures cal_switches rising]
test rising-worst {} {near [dict get $rising og_switch_kohm] 3.000 0.01} 1
test rising-2ma-end {} {near [dict get $rising vsg_2ma_v] 0.8948 0.002} 1
test rising-50ua-end {} {near [dict get $rising vsg_50ua_v] 0.6000 0.002} 1

# WORST AT THE 2 MA END
# 3.991 kohm inside the range, about 4.04 kohm at the next point outside.
set falling [figures cal_switches falling]
test falling-worst {} {near [dict get $falling og_switch_kohm] 3.991 0.01} 1
test falling-2ma-end {} {near [dict get $falling vsg_2ma_v] 0.8940 0.002} 1
test falling-50ua-end {} {near [dict get $falling vsg_50ua_v] 0.5998 0.002} 1

# FAULTY GATES MUST FAIL
test open-gate {} {stopped [figures cal_switches open] "no test current"} 1
test reversed-gate {} {stopped [figures cal_switches reversed] "no test current"} 1

# A RANGE CUT SHORT MUST FAIL
test weak-pass {} {stopped [figures cal_switches weak_pass] "never reaches 2 mA"} 1
test stuck-pass {} {stopped [figures cal_switches stuck_pass] "never falls below 50 uA"} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
