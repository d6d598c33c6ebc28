source [file join [file dirname [info script]] figures.tcl]

# CLOSED FORM
# Rtop 19k from VIN to VOUT, Rbottom 1k to VSS, with Cout across Rbottom or Cfeed across Rtop.
set pi [expr {acos(-1)}]

proc lowpass_db {f} {
    set x [expr {2 * $::pi * $f * 1.5e-9 * 19e3 * 1e3 / 20e3}]
    expr {20 * log10(20) + 10 * log10(1 + $x ** 2)}
}

proc feedthrough_db {f} {
    set x [expr {2 * $::pi * $f * 19e3 * 100e-12}]
    set numerator [expr {1e3 * hypot(1, $x)}]
    set denominator [expr {hypot(20e3, 1e3 * $x)}]
    expr {20 * log10($denominator / $numerator)}
}

# Every case network puts VOUT at 1.2 V at DC through a source without AC.

# LOWPASS: more rejection at 1 MHz
set lowpass [figures psrr lowpass]
test lowpass-10k {} {near [dict get $lowpass psrr_10k_db] [lowpass_db 10e3] 0.001} 1
test lowpass-1m {} {near [dict get $lowpass psrr_1m_db] [lowpass_db 1e6] 0.001} 1

# FEEDTHROUGH: less rejection at 1 MHz
set feedthrough [figures psrr feedthrough]
test feedthrough-10k {} {near [dict get $feedthrough psrr_10k_db] [feedthrough_db 10e3] 0.001} 1
test feedthrough-1m {} {near [dict get $feedthrough psrr_1m_db] [feedthrough_db 1e6] 0.001} 1

# MISSING INPUTS MUST NOT GIVE FIGURES
set nostimulus [figures psrr no_stimulus]
test no-stimulus {no AC on VIN, so VOUT is zero} {
    list [dict exists $nostimulus psrr_10k_db] [dict exists $nostimulus psrr_1m_db] \
        [string match *failed* [dict get $nostimulus log]]
} {0 0 1}
set nooutput [figures psrr no_output]
test no-output {VOUT missing stops the run at the operating point} {
    stopped_at_operating_point $nooutput {psrr_10k_db psrr_1m_db}
} 1

# OPERATING POINT
# VOUT at -27.5 V as in the recorded false state. The 1% bound itself is tested once on the
# shared check, in test_operating_point.tcl.
set false_op [figures psrr false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {psrr_10k_db psrr_1m_db}
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
