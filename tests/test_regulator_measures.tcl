source [file join [file dirname [info script]] figures.tcl]

# OVERSHOOT: code 41, last excursion above the band
set over [figures regulator overshoot]
test overshoot-error {} {near [dict get $over vout_error_pct] 0.25 0.001} 1
test overshoot-calibration {CAL falls 13.5 us after reset} {near [dict get $over calibration_us] 13.5 0.03} 1
test overshoot-startup {last exit from 1.212 V at 34.617 us, reset at 18.891 us} {
    near [dict get $over startup_us] 15.726 0.03
} 1
test overshoot-code {} {dict get $over trim_code} 4.100000e+01
test overshoot-margin {the upper stop is nearer} {dict get $over trim_margin_codes} 2.200000e+01
test overshoot-ground {} {near [dict get $over ground_current_ua] 25.0 0.1} 1
test overshoot-min {} {near [dict get $over vout_min_v] -0.05 0.001} 1

# COARSE STEPS: the same exit from 1.212 V with a point only every microsecond
set coarse [figures regulator coarse_steps]
test coarse-startup {interpolated between the points at 34 and 35 us} {
    near [dict get $coarse startup_us] 15.726 0.005
} 1

# LATE DIP: code 13, rises into the band, leaves it again at 50 us
set dip [figures regulator late_dip]
test dip-error {} {near [dict get $dip vout_error_pct] 0.4167 0.001} 1
test dip-startup {the later exit counts, not the first entry at 31.69 us} {
    near [dict get $dip startup_us] 31.969 0.03
} 1
test dip-code {} {dict get $dip trim_code} 1.300000e+01
test dip-margin {the lower stop is nearer} {dict get $dip trim_margin_codes} 1.300000e+01
test dip-ground {} {near [dict get $dip ground_current_ua] 30.0 0.1} 1
test dip-min {} {near [dict get $dip vout_min_v] -0.02 0.001} 1

# OUTPUT ON THE SUPPLY RAMP: the higher bump counts in either order, the overshoot after reset does not
set early [figures regulator ramp_bump_early]
test ramp-peak-early {0.45 V bump before a 0.30 V one} {near [dict get $early vout_ramp_peak_v] 0.45 0.002} 1
set late [figures regulator ramp_bump_late]
test ramp-peak-late {0.30 V bump before a 0.45 V one} {near [dict get $late vout_ramp_peak_v] 0.45 0.002} 1
test ramp-peak-reset {the 1.25 V overshoot comes after reset} {near [dict get $over vout_ramp_peak_v] 0.0 0.002} 1

# MISSING INPUTS MUST NOT GIVE FIGURES
set nocode [figures regulator no_code]
test no-code {trim nets missing} {
    list [dict exists $nocode trim_code] [dict exists $nocode trim_margin_codes] \
        [string match *Error* [dict get $nocode log]]
} {0 0 1}
set noreset [figures regulator no_reset]
test no-reset {reset never released} {
    list [dict exists $noreset startup_us] [string match *failed* [dict get $noreset log]]
} {0 1}

set nocal [figures regulator no_calibration]
test no-calibration {CAL never falls, as when the logic fails to load} {
    list [dict exists $nocal vout_error_pct] [dict exists $nocal trim_code] [dict exists $nocal startup_us]
} {0 0 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
