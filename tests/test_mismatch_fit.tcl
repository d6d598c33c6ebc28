#!/usr/bin/env tclsh
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts mismatch_fit.tcl]
set cases [file join $here cases]
source $script

# Relative comparison, absolute for an expected zero.
proc near {value expected {tolerance 1e-6}} {
    set scale [expr {$expected == 0 ? 1.0 : abs($expected)}]
    return [expr {abs($value - $expected) <= $tolerance * $scale}]
}

# Runs the script as the Makefile does and returns {exit_code output}.
proc run_fit {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# NUMBERS
test spice-number-1 {plain and suffixed SPICE numbers} -body {
    list [near [fit::spice_number 2e-5] 2e-5] [near [fit::spice_number 20u] 2e-5] \
        [near [fit::spice_number 1meg] 1e6] [near [fit::spice_number 0.1N] 1e-10]
} -result {1 1 1 1}

test spice-number-2 {garbage is refused} -body {
    fit::spice_number 2x
} -returnCodes error -match glob -result {not a number*}

# PELGROM FIT
# Each group of known_pairs.txt has exactly the variance of its coefficients, so the fit
# must return them to rounding. nfet and pfet differ, so a swapped type fails too.
test pelgrom-1 {nfet coefficients from exact offsets} -body {
    lassign [fit::pelgrom [fit::read_pairs $cases/known_pairs.txt] nfet] c_vt c_beta
    list [near $c_vt 8.0] [near $c_beta 5.0]
} -result {1 1}

test pelgrom-2 {pfet coefficients from exact offsets} -body {
    lassign [fit::pelgrom [fit::read_pairs $cases/known_pairs.txt] pfet] c_vt c_beta
    list [near $c_vt 6.0] [near $c_beta 2.0]
} -result {1 1}

test pelgrom-3 {one bias point cannot separate C_Vt from C_beta} -body {
    fit::pelgrom [fit::read_pairs $cases/one_bias_point_pairs.txt] nfet
} -returnCodes error -match glob -result {*same V_TE*}

test variance-1 {sample variance uses n - 1} -body {
    near [fit::variance {1.0 -1.0 1.0 -1.0}] [expr {4.0 / 3.0}]
} -result 1

# SIZING
# Hand values for C_Vt,n 8, C_beta,n 5, C_Vt,p 6, C_beta,p 2, V_TE1 65, V_TE3 100, sigma 1.5:
# A = 3.25^2 + 8^2, F = 0.65, B = 1.3^2 + 0.65^2 6^2.
test sizing-1 {A, B, F, a, W1L1 and W3L3 against hand values} -body {
    set size [fit::sizing 8.0 5.0 6.0 2.0 65.0 100.0 1.0 1.5]
    list [near [dict get $size A] 74.5625] [near [dict get $size B] 16.9] [near [dict get $size F] 0.65] \
        [near [dict get $size a] 0.476083491] [near [dict get $size w1l1] 48.9157668] \
        [near [dict get $size w3l3] 23.2879890]
} -result {1 1 1 1 1 1}

test sizing-2 {the split meets the target sigma} -body {
    set size [fit::sizing 8.0 5.0 6.0 2.0 65.0 100.0 1.0 1.5]
    near [fit::sigma_at [dict get $size A] [dict get $size B] [dict get $size w1l1] [dict get $size w3l3]] 1.5
} -result 1

test sizing-3 {any other split needs more gate area for the same sigma} -body {
    set size [fit::sizing 8.0 5.0 6.0 2.0 65.0 100.0 1.0 1.5]
    dict with size {}
    set best [expr {2 * ($w1l1 + $w3l3)}]
    set worse {}
    foreach other [list [expr {$a * 1.2}] [expr {$a / 1.2}]] {
        set area1 [expr {($A + $B / $other) / 1.5 ** 2}]
        lappend worse [expr {2 * $area1 * (1 + $other) > $best}]
    }
    set worse
} -result {1 1}

test sizing-4 {DAC current in the mirror raises F} -body {
    near [dict get [fit::sizing 8.0 0.0 6.0 0.0 65.0 100.0 1.1 1.5] F] 0.715
} -result 1

# DEGENERATED MIRROR
# Resistor groups of known_resistor_pairs.txt give C_R = 4 % um whatever each pair's R.
test resistor-1 {C_R from exact resistor offsets} -body {
    near [fit::resistor_coefficient [fit::read_pairs $cases/known_resistor_pairs.txt]] 4.0
} -result 1

test resistor-2 {no resistor groups fails} -body {
    fit::resistor_coefficient [fit::read_pairs $cases/known_pairs.txt]
} -returnCodes error -match glob -result {*no resistor groups*}

# Hand values for C_Vt,n 8, C_Vt,p 6, C_R 4, V_TE1 65, V_TE3 100, ratio 1, F 0.325 (half of
# the bare 0.65, so x = 1): A = 64, B = 0.325^2 6^2 = 3.8025, R = (65 0.5 0.04)^2 = 1.69,
# a = 0.24375, a_R = 0.1625, W1L1 = (64 + 15.6 + 10.4)/1.5^2 = 40.
test degenerated-1 {A, B, R, x, a and the three areas against hand values} -body {
    set size [fit::sizing_degenerated 8.0 0.0 6.0 0.0 4.0 65.0 100.0 1.0 0.325 1.5]
    list [near [dict get $size A] 64.0] [near [dict get $size B] 3.8025] [near [dict get $size R] 1.69] \
        [near [dict get $size x] 1.0] [near [dict get $size a] 0.24375] [near [dict get $size w1l1] 40.0] \
        [near [dict get $size w3l3] 9.75] [near [dict get $size wrlr] 6.5]
} -result {1 1 1 1 1 1 1 1}

test degenerated-2 {the three-way split meets the target sigma} -body {
    set size [fit::sizing_degenerated 8.0 0.0 6.0 0.0 4.0 65.0 100.0 1.0 0.325 1.5]
    dict with size {}
    near [fit::sigma_at $A $B $w1l1 $w3l3 $R $wrlr] 1.5
} -result 1

test degenerated-3 {a measured F above the bare mirror's fails} -body {
    fit::sizing_degenerated 8.0 0.0 6.0 0.0 4.0 65.0 100.0 1.0 0.7 1.5
} -returnCodes error -match glob -result {*undegenerated*}

# SCRIPT
test script-1 {full run on exact offsets} -body {
    lassign [run_fit -results $cases/known_pairs.txt -vte1 65 -vte3 100 -ratio 1 -f ""] code output
    regexp -line {^w1l1_um2 = (\S+)$} $output -> w1l1
    list $code [near $w1l1 48.92 1e-3]
} -result {0 1}

test script-2 {a missing results file fails} -body {
    lassign [run_fit -results $cases/no_such_file.txt] code output
    list [expr {$code != 0}] [string match *not\ found* $output]
} -result {1 1}

test script-3 {a garbled number fails} -body {
    lassign [run_fit -results $cases/garbled_pairs.txt] code output
    list [expr {$code != 0}] [string match {*not a number*} $output]
} -result {1 1}

test script-4 {a short line fails} -body {
    lassign [run_fit -results $cases/short_line_pairs.txt] code output
    list [expr {$code != 0}] [string match {*expected TYPE*} $output]
} -result {1 1}

test script-5 {an unknown option fails} -body {
    lassign [run_fit -results $cases/known_pairs.txt -sigmma 2] code output
    expr {$code != 0}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
