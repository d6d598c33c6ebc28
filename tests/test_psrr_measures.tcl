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
# VOUT at -27.5 V as in the recorded false state, and 10 mV under, 15 mV under and 15 mV
# over 1.2 V against the 1% bound of 12 mV.
set false_op [figures psrr false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {psrr_10k_db psrr_1m_db}
} 1
set inside [figures psrr vout_1v19]
test vout-1v19-runs {} {list [dict get $inside status] [near [dict get $inside vout_op_v] 1.19 1e-5]} {0 1}
test vout-1v19-10k {the lowpass figures} {near [dict get $inside psrr_10k_db] [lowpass_db 10e3] 0.001} 1
test vout-1v19-1m {} {near [dict get $inside psrr_1m_db] [lowpass_db 1e6] 0.001} 1
set low [figures psrr vout_1v185]
test vout-1v185-stops {} {stopped_at_operating_point $low {psrr_10k_db psrr_1m_db}} 1
set high [figures psrr vout_1v215]
test vout-1v215-stops {} {stopped_at_operating_point $high {psrr_10k_db psrr_1m_db}} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
