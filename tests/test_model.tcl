package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root bench model.tcl]

set work [file join $root build tests model]
file delete -force $work
file mkdir $work
set vvp [file join $work load_step.vvp]
exec iverilog -g2012 -o $vvp [file join $root model pretrimo_model.sv] [file join $root model load_step_tb.sv]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# CHARACTERISATION ON IDEAL BLOCKS
# Each block is a controlled source or a passive with a known value.
set env(SIGNOFF_HEADER) [file join $cases model_ideal_header.spice]
set env(SIGNOFF_NETLIST) [file join $cases model_ideal_cells.spice]
set env(SIGNOFF_DIR) $work
set env(SIGNOFF_CORNER) tt
set env(SIGNOFF_VDD) 1.8
set env(SIGNOFF_TEMP) 27
prepare
set ideal [characterise]

# Square law at 0.1 and 1 mA with Vsd 0.6 V: overdrive sqrt(I / (K * 1.06)).
set ov_lo [expr {sqrt(1e-4 / (5e-3 * 1.06))}]
set ov_hi [expr {sqrt(1e-3 / (5e-3 * 1.06))}]
foreach {name expected} [list \
    gm1 150e-6 r1 750e3 c_o1 0.2e-12 v_d1 0.8 v_sys 0.3e-3 lsb 0.5e-3 \
    i_tail [expr {20e-6 * tanh(150e-6 * 0.3 / 20e-6)}] \
    beta [expr {5.0 / 6}] r_div 300e3 rz 3000 cc 65e-12 c_out 400e-12 \
    vsg_lo [expr {0.5 + $ov_lo}] gm_lo [expr {2 * 5e-3 * $ov_lo * 1.06}] gm_hi [expr {2 * 5e-3 * $ov_hi * 1.06}] \
    gds_lo [expr {1e-4 * 0.1 / 1.06}] gds_hi [expr {1e-3 * 0.1 / 1.06}] \
    cgs_lo 4e-12 cgs_hi 4e-12 cgd 1.5e-12 cdb 1.3e-12] {
    test ideal-$name "$name of the ideal blocks" {near [dict get $ideal $name] $expected 0.01} 1
}

# A broken netlist stops the bench.
set env(SIGNOFF_NETLIST) [file join $cases model_missing.params]
test broken-netlist {} {catch {characterise}} 1
set env(SIGNOFF_NETLIST) [file join $cases model_ideal_cells.spice]

# SERVO CHECK
# 1% of 1.2 V is 12 mV.
set servo_points {hi 1e-3 1.2}
test servo-inside {} {catch {check_servo {v(vout_hi) 1.19} $servo_points}} 0
test servo-low {} {catch {check_servo {v(vout_hi) 1.185} $servo_points}} 1
test servo-high {} {catch {check_servo {v(vout_hi) 1.215} $servo_points}} 1
test servo-false-state {} {catch {check_servo {v(vout_hi) -27.5} $servo_points}} 1

# A pass device that cannot reach 1.01 mA stops the bench at its servo.
set env(SIGNOFF_NETLIST) [file join $cases model_pass_limited.spice]
test servo-pass-limited {} {
    list [catch {pass_dc} message] [string match {*left VOUT at 1.18* against 1.2 V (hi_step)} $message]
} {1 1}
set env(SIGNOFF_NETLIST) [file join $cases model_ideal_cells.spice]

# READINGS
test readings-known {} {
    readings "cc = 6.5e-11\n  rz = 3000\nv(d1) = 0.8" {rz cc v(d1)} test
} {rz 3000 cc 6.5e-11 v(d1) 0.8}
test readings-missing {} {catch {readings "rz = 3000" {rz cc} test}} 1
test readings-garbled {} {catch {readings "rz = 3000\ncc = nan" {rz cc} test}} 1

# MODEL
# A linear pass device and no static error: the 180 A/s ramp needs
# (c_o1 + cgs + cgd + cc) * 180 / (gm * gm1 * beta) = 10.18 mV at VOUT.
proc model_run {params} {
    if {[catch {exec vvp -n $::vvp +params=[file join $::cases $params]} log]} {
        return [list failed $log]
    }
    return [readings $log {vout_before_v undershoot_mv overshoot_mv} $params]
}
set linear [model_run model_linear.params]
test linear-vout {} {near [dict get $linear vout_before_v] 1.2 1e-4} 1
test linear-undershoot {} {
    near [dict get $linear undershoot_mv] [expr {70.7e-12 * 180 / (0.01 * 150e-6 / 1.2) * 1e3}] 0.02
} 1

# The same blocks through the characterisation: the ideal netlist's parameters in the model.
set ideal_params [file join $work ideal.params]
write_params $ideal_params $ideal
test ideal-model-runs {} {
    set result [model_run [file join $work ideal.params]]
    expr {[lindex $result 0] ne "failed" && [dict get $result undershoot_mv] > 0}
} 1

test missing-parameter {} {
    set result [model_run model_missing.params]
    list [lindex $result 0] [string match {*no parameter gm1*} [lindex $result 1]]
} {failed 1}
test garbled-parameter {} {
    set result [model_run model_garbled.params]
    list [lindex $result 0] [string match {*cannot read the line*} [lindex $result 1]]
} {failed 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
