package require tcltest
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# Runs the case deck BENCH_NAME.sp through ngspice and returns its figures as a dict, with
# the log and ngspice's exit status.
proc figures {bench name} {
    set deck [file join $::cases ${bench}_$name.sp]
    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} log options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set result [dict create log $log status $status]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} [string trim $line] -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A run stopped by the operating point check: a non-zero exit, the check's message and none
# of the named figures.
proc stopped_at_operating_point {result names} {
    if {[dict get $result status] == 0} {
        return 0
    }
    if {![string match {*false operating point*} [dict get $result log]]} {
        return 0
    }
    foreach name $names {
        if {[dict exists $result $name]} {
            return 0
        }
    }
    return 1
}
