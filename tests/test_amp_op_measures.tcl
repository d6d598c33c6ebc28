source [file join [file dirname [info script]] figures.tcl]

# KNOWN AMPLIFIER: F 0.6, A1 150, pair at Vds 0.3 V
# The stand-in diodes shift by a few percent less than delvto, so F has a 5% window.
set known [figures amp_op known]
test known-f {} {near [dict get $known f_mirror] 0.6 0.03} 1
test known-a1 {20 log10(150)} {near [dict get $known a1_db] 43.522 0.001} 1
test known-vds {} {near [dict get $known pair_vds_mv] 300.0 0.01} 1
test known-headroom {Vds less Vdsat} {
    near [dict get $known pair_headroom_mv] [expr {[dict get $known pair_vds_mv] - [dict get $known pair_vdsat_mv]}] 0.01
} 1

# HALF THE MIRROR SHARE: F scales exactly with the coefficient
set small [figures amp_op small]
test small-f {} {near [dict get $small f_mirror] 0.3 0.015} 1
test small-ratio {} {near [expr {[dict get $known f_mirror] / [dict get $small f_mirror]}] 2.0 0.001} 1
test small-a1 {20 log10(100)} {near [dict get $small a1_db] 40.0 0.001} 1

# MISSING INPUTS MUST NOT GIVE FIGURES
set missing [figures amp_op missing_half]
test missing-half {one M3 half missing} {
    list [dict exists $missing f_mirror] [string match *Error* [dict get $missing log]]
} {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
