source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts cal_sweep.tcl]

# STATISTICS
# 2, 4, 4, 4, 5, 5, 7, 9: mean 5, sample sigma sqrt(32/7)
set values {2 4 4 4 5 5 7 9}
test mean-known {} {near [mean $values] 5.0 1e-12} 1
test sigma-known {sample sigma, not population} {near [sigma $values] [expr {sqrt(32.0 / 7)}] 1e-12} 1
test worst-negative-last {largest magnitude, with its sign} {worst {0.5 -0.7}} -0.7
test worst-negative-first {} {worst {-0.7 0.5}} -0.7
test worst-positive {} {worst {-0.2 0.9 0.3}} 0.9
test range-known {} {range_of {31 24 36 30}} {24 to 36}

# FIGURES FROM A RUN LOG
set log "vout_avg            =  1.201755e+00 from=  7.0e-05 to=  8.0e-05\ntrim_code = 3.3000000000e+01\nvos_mv = nan"
test figure-avg {} {figure $log vout_avg} 1.201755e+00
test figure-code {} {expr {int([figure $log trim_code])}} 33
test figure-missing {} {figure $log startup_us} {}
test figure-garbled {} {figure $log vos_mv} {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
