package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set params [file join $cases cal_logic_model.params]
source [file join $root bench cal_logic.tcl]

proc case {name} {
    set fd [open [file join $::cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

# Runs the script of a project tree into its own folder and returns {exit_code output}.
proc run_bench {tree out args} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $out
    set code [catch {exec [info nameofexecutable] [file join $tree bench cal_logic.tcl] {*}$args 2>@1} output options]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

proc printed {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# PARSER
test known-logs {nonzero counts read exactly, each under its own name} -body {
    bench_figures [case cal_logic_failing_tb.log] [case cal_logic_failing_reset.log]
} -result {failures 7 unknown_outputs 3}

test known-summary {every count of the summary line} -body {
    read_summary [case cal_logic_failing_tb.log] CAL_LOGIC_TB {failures checks}
} -result {failures 7 checks 17787}

test missing-bench-summary {a crashed testbench gives no figures} -body {
    bench_figures [case cal_logic_crashed_tb.log] [case cal_logic_failing_reset.log]
} -returnCodes error -result {no CAL_LOGIC_TB line}

test missing-reset-summary {} -body {
    bench_figures [case cal_logic_failing_tb.log] ""
} -returnCodes error -result {no CAL_LOGIC_RESET line}

test garbled-summary {a cut line gives no figures} -body {
    bench_figures [case cal_logic_garbled_tb.log] [case cal_logic_failing_reset.log]
} -returnCodes error -match glob -result {cannot read the line*}

test negative-count {} -body {
    read_summary "CAL_LOGIC_RESET unknown_outputs=-1" CAL_LOGIC_RESET {unknown_outputs}
} -returnCodes error -match glob -result {cannot read the line*}

test two-summaries {} -body {
    read_summary "CAL_LOGIC_TB failures=0 checks=5\nCAL_LOGIC_TB failures=2 checks=5" \
        CAL_LOGIC_TB {failures checks}
} -returnCodes error -result {2 CAL_LOGIC_TB lines}

test no-checks {a testbench that checked nothing does not pass} -body {
    bench_figures "CAL_LOGIC_TB failures=0 checks=0" "CAL_LOGIC_RESET unknown_outputs=0"
} -returnCodes error -result {CAL_LOGIC_TB ran no checks}

# REAL BENCHES
# The runs write into build/tests, never into the folder of a sign-off run.
set work [file join $root build tests cal_logic_bench]
file delete -force $work
file mkdir $work

test no-params {a missing parameter file gives no figures} -body {
    lassign [run_bench $root [file join $work missing] [file join $work none.params]] code output
    list $code [dict size [printed $output]]
} -result {1 0}

test real-logic {the RTL passes every check and powers up known} -body {
    lassign [run_bench $root [file join $work real] $params] code output
    list $code [printed $output]
} -result {0 {failures 0 unknown_outputs 0}}

# PLANTED FAULT
# The patch goes to a copy of the sources, never to rtl/.
set copy [file join $work fault_tree]
foreach path {bench/cal_logic.tcl bench/cal_logic_tb.sv bench/cal_logic_reset_tb.sv
              rtl/cal_logic.sv model/pretrimo_model.sv} {
    file mkdir [file join $copy [file dirname $path]]
    file copy [file join $root $path] [file join $copy $path]
}
set patched [catch {exec patch -p1 -d $copy -i [file join $root tests faults cal_logic_last_bit_skipped.patch]} message]

test fault-applies {} -body {
    list $patched $message
} -result {0 {patching file rtl/cal_logic.sv}}

test fault-caught {the skipped last bit fails the self-checking testbench} -body {
    lassign [run_bench $copy [file join $work fault] $params] code output
    set figures [printed $output]
    list $code [dict exists $figures unknown_outputs] \
        [expr {[dict exists $figures failures] && [dict get $figures failures] > 0}]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
