set project [file dirname [file dirname [file normalize [info script]]]]

# REPORT READING

proc read_text {path what} {
    if {![file isfile $path]} {
        error "missing $what: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {value} {
    regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value
}

# Setup and hold slack from one corner's timing log, in ns.
proc corner_slack {log} {
    set text [read_text $log "timing log"]
    set slack [dict create]
    foreach {check path} {setup max hold min} {
        set lines [regexp -all -inline -line "^worst slack $path (\\S+)\\s*\$" $text]
        if {[llength $lines] != 2} {
            error "expected one 'worst slack $path' line in $log, found [expr {[llength $lines] / 2}]"
        }
        set value [lindex $lines 1]
        if {![is_number $value]} {
            error "unreadable $check slack '$value' in $log"
        }
        dict set slack $check $value
    }
    return $slack
}

# Worst setup and hold slack over the logs of every corner.
proc worst_slack {logs} {
    if {[llength $logs] == 0} {
        error "no corner to time"
    }
    set worst [dict create]
    foreach log $logs {
        dict for {check value} [corner_slack $log] {
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# A metric of the flow's JSON file. A key that repeats takes its last value.
proc flow_metric {path key} {
    set text [read_text $path "metrics file"]
    set pattern "\"$key\"\\s*:\\s*(\[^,\\s\}\]+)"
    set values [regexp -all -inline $pattern $text]
    if {[llength $values] == 0} {
        error "no metric $key in $path"
    }
    set value [lindex $values end]
    if {![is_number $value]} {
        error "unreadable metric $key '$value' in $path"
    }
    return $value
}

proc route_violations {metrics} {
    set count [flow_metric $metrics detailedroute__route__drc_errors]
    if {![string is entier -strict $count] || $count < 0} {
        error "route violations '$count' in $metrics is not a count"
    }
    return $count
}

# The flow rewrites the SDC at each stage, and the slack only counts with the derates kept.
proc check_derate {sdc} {
    set text [read_text $sdc "SDC"]
    foreach {edge factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate\\s+-$edge\\s+${factor}0*\\s*\$" $text]} {
            error "no $edge derate of $factor in $sdc"
        }
    }
}

# FLOW

proc flow_command {run args} {
    global project
    list make -C $run --no-print-directory --file=$::flow_home/Makefile \
        DESIGN_CONFIG=$project/flow/cal_logic/config.mk FLOW_HOME=$::flow_home \
        WORK_HOME=$run FLOW_VARIANT=base NUM_CORES=2 {*}$args
}

proc flow_variable {run name} {
    set output [exec {*}[flow_command $run print-$name] 2>@1]
    if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
        error "the flow does not set $name"
    }
    return [string trim $value]
}

# Each corner is timed alone, as sign-off does, on the final database with the flow's
# own extraction. The flow's metric instead comes from both corners in one session.
proc time_corner {run results corner libraries} {
    set script [file join $run sta_$corner.tcl]
    set log [file join $run sta_$corner.log]
    set channel [open $script w]
    foreach library $libraries {
        puts $channel [list read_liberty $library]
    }
    puts $channel [list read_db [file join $results 6_final.odb]]
    puts $channel [list read_sdc [file join $results 6_1_fill.sdc]]
    puts $channel [list read_spef [file join $results 6_final.spef]]
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    puts $channel "report_checks -path_delay min_max -digits 4"
    close $channel
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
        error "timing at the $corner corner failed, see $log"
    }
    return $log
}

proc main {} {
    global project env
    set ::flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $env(SIGNOFF_DIR)]
    } else {
        set run [file join $project build cal_flow]
    }

    # Stale results would let make skip stages after a change of RTL or constraints.
    file mkdir $run
    foreach folder {logs objects reports results} {
        file delete -force [file join $run $folder]
    }
    set stage sky130hd/cal_logic/base
    set logs [file join $run logs $stage]
    set results [file join $run results $stage]

    # RUN
    set start [clock seconds]
    set flow_log [file join $run flow.log]
    if {[catch {exec {*}[flow_command $run [file join $logs 6_report.log]] >& $flow_log}]} {
        error "the flow stopped, see $flow_log"
    }
    set elapsed [expr {[clock seconds] - $start}]

    # TIMING
    check_derate [file join $results 6_1_fill.sdc]
    set corner_logs {}
    foreach corner [flow_variable $run CORNERS] {
        set libraries [flow_variable $run [string toupper $corner]_LIB_FILES]
        set log [time_corner $run $results $corner $libraries]
        set slack [corner_slack $log]
        puts stderr [format "%s corner: setup %.4f ns, hold %.4f ns" $corner \
            [dict get $slack setup] [dict get $slack hold]]
        lappend corner_logs $log
    }
    set worst [worst_slack $corner_logs]
    set violations [route_violations [file join $logs 5_2_route.json]]

    set final [file join $logs 6_report.json]
    puts stderr [format "%d cells, die %.0f um2, flow %d s" \
        [flow_metric $final finish__design__instance__count__stdcell] \
        [flow_metric $final finish__design__die__area] $elapsed]

    # FIGURES
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "cal_flow: $message"
        exit 1
    }
}
