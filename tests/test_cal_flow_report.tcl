source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench cal_flow.tcl]

proc case {name} {
    file join $::cases cal_flow_$name
}

proc slack_near {slack setup hold} {
    expr {[near [dict get $slack setup] $setup 1e-4] && [near [dict get $slack hold] $hold 1e-4]}
}

# ONE CORNER
# slow: setup 297.7635 ns, hold 0.7905 ns; fast: setup 299.0964 ns, hold 0.1093 ns
test slow-corner {setup from the max line, hold from the min line} {
    slack_near [corner_slack [case slow.log]] 297.7635 0.7905
} 1
test fast-corner {} {
    slack_near [corner_slack [case fast.log]] 299.0964 0.1093
} 1
test violated-corner {negative slack stays negative} {
    slack_near [corner_slack [case violated.log]] -1.8420 -0.0370
} 1

# WORST OF TWO CORNERS
# Setup is worst at the slow corner and hold at the fast one, so each order takes one figure from each log.
test worst-slow-first {} {
    slack_near [worst_slack [list [case slow.log] [case fast.log]]] 297.7635 0.1093
} 1
test worst-fast-first {} {
    slack_near [worst_slack [list [case fast.log] [case slow.log]]] 297.7635 0.1093
} 1
test worst-violated-last {a negative slack wins over a positive one} {
    slack_near [worst_slack [list [case fast.log] [case violated.log]]] -1.8420 -0.0370
} 1

# BAD TIMING LOGS MUST NOT GIVE FIGURES
test missing-log {} {
    list [catch {corner_slack [case absent.log]} message] [string match "missing*" $message]
} {1 1}
test missing-corner {one corner without a log fails the pair} {
    catch {worst_slack [list [case slow.log] [case absent.log]]}
} 1
test truncated-log {} {
    catch {corner_slack [case truncated.log]}
} 1
test unconstrained-log {INF is no slack} {
    catch {corner_slack [case unconstrained.log]}
} 1
test no-corner {} {
    catch {worst_slack {}}
} 1

# ROUTE VIOLATIONS
# The second detailed route, after antenna repair, left 3 of the first one's 5.
test route-known {the last count, not the first or an iteration's} {
    route_violations [case route.json]
} 3
test route-garbled {} {
    catch {route_violations [case route_garbled.json]}
} 1
test route-wrong-stage {global route metrics have no count} {
    catch {route_violations [case route_global.json]}
} 1
test route-missing {} {
    catch {route_violations [case absent.json]}
} 1

# DERATES
test derate-kept {} {
    catch {check_derate [case derated.sdc]}
} 0
test derate-lost {} {
    catch {check_derate [case underated.sdc]}
} 1

# A FLOW THAT STOPS GIVES NO FIGURE
# The flow home is an empty folder, so make stops at once.
test flow-stops {} {
    set run [file join $project build tests cal_flow_stops]
    file delete -force $run
    file mkdir [file join $run flow]
    set status [catch {
        exec env FLOW_HOME=[file join $run flow] SIGNOFF_DIR=$run \
            tclsh [file join $project bench cal_flow.tcl] 2>@1
    } output]
    list $status [regexp -line {^\w+ = } $output] [string match "*flow stopped*" $output]
} {1 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
