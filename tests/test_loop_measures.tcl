source [file join [file dirname [info script]] figures.tcl]

# CLOSED FORM
# T(f) = gain / prod(1 + j f/fp), the same RC values as the case decks.
set pi [expr {acos(-1)}]
set f1 [expr {1 / (2 * $pi * 100e3 * 1e-9)}]
set f2 [expr {1 / (2 * $pi * 1e3 * 47e-12)}]
set f3 [expr {1 / (2 * $pi * (10e3 * 40e3 / 50e3) * 2e-12)}]
set divide [expr {40e3 / (40e3 + 10e3)}]

proc gain_db {gain poles f} {
    set db [expr {20 * log10(abs($gain))}]
    foreach pole $poles {
        set db [expr {$db - 10 * log10(1 + ($f / $pole) ** 2)}]
    }
    return $db
}

proc lag_deg {poles f} {
    set lag 0.0
    foreach pole $poles {
        set lag [expr {$lag + atan($f / $pole) * 180 / $::pi}]
    }
    return $lag
}

# Finds f in 1 Hz to 1 GHz where the falling function reaches target, by bisection in log f.
proc solve {script target} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$script $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

proc negative_lag {poles f} {
    expr {-[lag_deg $poles $f]}
}

proc expected {gain poles} {
    set unity [solve [list gain_db $gain $poles] 0]
    set margin [expr {180 - [lag_deg $poles $unity]}]
    if {[lag_deg $poles 1e9] >= 180} {
        set f180 [solve [list negative_lag $poles] -180]
        set gain_margin [expr {-[gain_db $gain $poles $f180]}]
    } else {
        set gain_margin [expr {-[gain_db $gain $poles 1e9]}]
    }
    list $unity $margin $gain_margin
}

# THREE POLES: phase crosses -180 deg near 5.8 MHz
set three [figures loop three_poles]
lassign [expected [expr {1000 * $divide}] [list $f1 $f2 $f3]] unity margin gain_margin
test three-unity {f_u within 0.1%} {
    near [dict get $three unity_gain_khz] [expr {$unity / 1e3}] [expr {$unity / 1e6}]
} 1
test three-phase-margin {} {near [dict get $three phase_margin_deg] $margin 0.05} 1
test three-gain-margin {gain at the -180 deg crossing} {near [dict get $three gain_margin_db] $gain_margin 0.01} 1

# TWO POLES: phase stays above -180 deg, so the margin is the attenuation at 1 GHz
set two [figures loop two_poles]
lassign [expected [expr {1000 * $divide}] [list $f1 $f3]] unity margin gain_margin
test two-unity {} {
    near [dict get $two unity_gain_khz] [expr {$unity / 1e3}] [expr {$unity / 1e6}]
} 1
test two-phase-margin {} {near [dict get $two phase_margin_deg] $margin 0.05} 1
test two-gain-margin {attenuation at 1 GHz} {near [dict get $two gain_margin_db] $gain_margin 0.01} 1

# SWAPPED SIGN: positive feedback must read as a negative margin
set swapped [figures loop swapped_sign]
lassign [expected [expr {1000 * $divide}] [list $f1 $f2 $f3]] unity margin gain_margin
test swapped-unity {} {
    near [dict get $swapped unity_gain_khz] [expr {$unity / 1e3}] [expr {$unity / 1e6}]
} 1
test swapped-phase-margin {180 deg below the right sign} {
    near [dict get $swapped phase_margin_deg] [expr {$margin - 180}] 0.05
} 1
test swapped-gain-margin {the loop gain at 100 Hz, negated} {
    near [dict get $swapped gain_margin_db] [expr {-[gain_db [expr {1000 * $divide}] [list $f1 $f2 $f3] 100]}] 0.01
} 1

# MISSING PROBE MUST NOT GIVE FIGURES
set noprobe [figures loop no_probe]
test no-probe {} {
    list [dict exists $noprobe phase_margin_deg] [dict exists $noprobe gain_margin_db] \
        [dict exists $noprobe unity_gain_khz] [string match *failed* [dict get $noprobe log]]
} {0 0 0 1}

# OPERATING POINT
# VOUT at -27.5 V as in the recorded false state. The 1% bound itself is tested once on the
# shared check, in test_operating_point.tcl.
set false_op [figures loop false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {phase_margin_deg gain_margin_db unity_gain_khz}
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
