set root [file dirname [file dirname [file normalize [info script]]]]

# SUMMARY LINES
# Returns the counts of the one line "TAG key=N ...", with the keys in the given order. A log
# without that line, with two of them or with a line that does not parse is an error.
proc read_summary {log tag keys} {
    set pattern "^[join [lmap key $keys {string cat $key {=(\d+)}}] { }]\$"
    set lines [lsearch -all -inline -regexp [split $log \n] "^\\s*$tag\\M"]
    if {[llength $lines] == 0} {
        error "no $tag line"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] $tag lines"
    }
    set fields [string trim [string range [string trim [lindex $lines 0]] [string length $tag] end]]
    set counts [regexp -inline $pattern $fields]
    if {[llength $counts] == 0} {
        error "cannot read the line '[lindex $lines 0]'"
    }
    set result {}
    foreach key $keys count [lrange $counts 1 end] {
        dict set result $key [scan $count %d]
    }
    return $result
}

# The two figures from the logs of the self-checking testbench and of the reset test.
proc bench_figures {bench_log reset_log} {
    set bench [read_summary $bench_log CAL_LOGIC_TB {failures checks}]
    if {[dict get $bench checks] == 0} {
        error "CAL_LOGIC_TB ran no checks"
    }
    set reset [read_summary $reset_log CAL_LOGIC_RESET {unknown_outputs}]
    return [list failures [dict get $bench failures] unknown_outputs [dict get $reset unknown_outputs]]
}

# SIMULATION
# Compiles one testbench with the given sources, runs it and returns its log. The log is also
# written to the output folder.
proc simulate {out name sources args} {
    set program [file join $out $name.vvp]
    set log [file join $out $name.log]
    file delete $program $log
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "$name does not compile:\n$message"
    }

    # vvp cannot stop a testbench that hangs, so the run has a time-out of its own.
    set status [catch {exec timeout 900 vvp -n $program {*}$args 2>@1} text]
    set fd [open $log w]
    puts $fd $text
    close $fd
    if {$status} {
        error "$name failed, see $log:\n[join [lrange [split $text \n] end-15 end] \n]"
    }
    return $text
}

proc main {root argv} {
    if {[llength $argv] > 1} {
        error "usage: tclsh bench/cal_logic.tcl ?paramsfile?"
    }
    set params [file join $root model tt.params]
    if {[llength $argv] == 1} {
        set params [file normalize [lindex $argv 0]]
    }
    if {![file readable $params]} {
        error "cannot read the model parameters $params"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set out [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set out [file join $root build cal_logic]
    }
    file mkdir $out

    set logic [file join $root rtl cal_logic.sv]
    set bench_log [simulate $out cal_logic_tb \
        [list [file join $root bench cal_logic_tb.sv] $logic [file join $root model pretrimo_model.sv]] \
        +params=$params]
    set reset_log [simulate $out cal_logic_reset_tb \
        [list [file join $root bench cal_logic_reset_tb.sv] $logic]]

    foreach {name value} [bench_figures $bench_log $reset_log] {
        puts "$name = $value"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {main $root $argv} message]} {
        puts stderr "cal_logic: $message"
        exit 1
    }
}
