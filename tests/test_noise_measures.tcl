source [file join [file dirname [info script]] figures.tcl]

# CLOSED FORM
# 4kTR at 27 C through a single pole at 100 kHz.
set pi [expr {acos(-1)}]
set kt4 [expr {4 * 1.380649e-23 * 300.15}]

proc density_nv {r f} {
    expr {sqrt($::kt4 * $r / (1 + ($f / 1e5) ** 2)) * 1e9}
}

proc rms_uv {r} {
    expr {sqrt($::kt4 * $r * 1e5 * (atan(1e5 / 1e5) - atan(10 / 1e5))) * 1e6}
}

# ONE KOHM
set known [figures noise known]
test known-1k {} {near [dict get $known noise_1k_nv] [density_nv 1e3 1e3] 0.002} 1
test known-10k {} {near [dict get $known noise_10k_nv] [density_nv 1e3 1e4] 0.002} 1
test known-100k {at the pole, not below it} {near [dict get $known noise_100k_nv] [density_nv 1e3 1e5] 0.002} 1
test known-rms {} {near [dict get $known noise_rms_uv] [rms_uv 1e3] 0.002} 1

# FOUR KOHM: twice the density, not four times
set four [figures noise four_k]
test four-1k {} {near [dict get $four noise_1k_nv] [density_nv 4e3 1e3] 0.002} 1
test four-rms {} {near [dict get $four noise_rms_uv] [rms_uv 4e3] 0.002} 1

# MISSING OUTPUT MUST NOT GIVE FIGURES
set nooutput [figures noise no_output]
test no-output {VOUT missing stops the run at the operating point} {
    stopped_at_operating_point $nooutput {noise_1k_nv noise_10k_nv noise_100k_nv noise_rms_uv}
} 1

# OPERATING POINT
# VOUT at -27.5 V as in the recorded false state. The 1% bound itself is tested once on the
# shared check, in test_operating_point.tcl.
set false_op [figures noise false_op]
test false-op-vout {} {near [dict get $false_op vout_op_v] -27.5 0.001} 1
test false-op-stops {the run fails and prints no figure} {
    stopped_at_operating_point $false_op {noise_1k_nv noise_10k_nv noise_100k_nv noise_rms_uv}
} 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
