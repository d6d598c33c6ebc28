#!/usr/bin/env tclsh
# Calibration over many offsets: the model with the real cal_logic, and the transistors over
# mismatch samples at typical. Writes doc/cal_sweep.md and the data for its plot.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench model.tcl]
set work [file join $root build cal_sweep]

set count 1000
set seed 1
set sigma_uv 940       ;# predicted untrimmed sigma, Offset and area sizing
set samples 100
set jobs 8
set limit_pct 1.0      ;# VOUT error limit of the specification

# STATISTICS
proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    expr {$sum / [llength $values]}
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc worst {values} {
    set result 0.0
    foreach value $values {
        if {abs($value) > abs($result)} { set result $value }
    }
    return $result
}

proc range_of {values} {
    set sorted [lsort -real $values]
    return "[lindex $sorted 0] to [lindex $sorted end]"
}

# A figure of a run log, or nothing where it is missing or not a number. read_file and
# finite come from the model bench.
proc figure {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![finite $value]} {
        return ""
    }
    return $value
}

# MODEL WITH THE REAL LOGIC
proc model_sweep {} {
    global root work count seed sigma_uv
    set vvp [file join $work cal_sweep.vvp]
    exec iverilog -g2012 -o $vvp [file join $root model pretrimo_model.sv] \
        [file join $root rtl cal_logic.sv] [file join $root bench cal_sweep_tb.sv]
    exec vvp -n $vvp +params=[file join $root model tt.params] +count=$count +seed=$seed \
        +sigma_uv=$sigma_uv +out=[file join $work model.txt] >@ stdout
}

proc model_draws {} {
    global work count
    set rows {}
    foreach line [split [read_file [file join $work model.txt]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    if {[llength $rows] != $count} {
        error "cal_sweep: the model wrote [llength $rows] draws of $count"
    }
    return $rows
}

# TRANSISTORS
# The regulator at 1 mA and the offset bench at code 32, each over the same number of samples.
# The two benches draw their mismatch on different netlists, so their samples are not the
# same dies and are compared as distributions.
proc transistor_sweep {} {
    global work samples jobs
    # A missed row makes signoff exit non-zero, so its status is not used. Runs that failed
    # show up below as samples without figures.
    foreach {bench at} {regulator {--at iload=1e-3} offset {}} {
        catch {exec signoff sim signoff/pretrimo.toml $bench --corner tt --samples $samples {*}$at \
            -j $jobs --out [file join $work $bench] >& [file join $work $bench.log]}
    }
}

proc transistor_samples {} {
    global work samples
    set regulator {}
    set offsets {}
    set missing {}
    for {set n 1} {$n <= $samples} {incr n} {
        set log [file join $work regulator spec regulator tt_iload_0.001_sample_$n run.log]
        set text [expr {[file exists $log] ? [read_file $log] : ""}]
        set code [figure $text trim_code]
        set vout [figure $text vout_avg]
        set calibration [figure $text calibration_us]
        if {$code eq "" || $vout eq "" || $calibration eq ""} {
            lappend missing "regulator sample $n"
        } else {
            lappend regulator [list $n [expr {int($code)}] [expr {100.0 * ($vout - 1.2) / 1.2}] $calibration]
        }
        set log [file join $work offset spec offset tt_sample_$n run.log]
        set text [expr {[file exists $log] ? [read_file $log] : ""}]
        set vos [figure $text vos_mv]
        if {$vos eq ""} {
            lappend missing "offset sample $n"
        } else {
            lappend offsets $vos
        }
    }
    return [list $regulator $offsets $missing]
}

# REPORT
proc report {model transistors} {
    global root work count seed sigma_uv samples limit_pct
    lassign $transistors regulator offsets missing

    set model_codes {}
    set model_errors {}
    set model_offsets {}
    set model_failures {}
    foreach row $model {
        lassign $row draw vos untrimmed code cycles error
        lappend model_offsets $untrimmed
        if {![string is integer -strict $code] || ![string is double -strict $error]} {
            lappend model_failures "draw $draw: unknown code or error"
            continue
        }
        lappend model_codes $code
        lappend model_errors $error
        if {$code == 0 || $code == 63 || $cycles != 13 || abs($error) > $limit_pct} {
            lappend model_failures "draw $draw: offset $vos mV, code $code, $cycles cycles, error $error %"
        }
    }

    set codes {}
    set errors {}
    set failures {}
    # At tt the reset is released 0.6 us before a clock edge, so 13 cycles end 12.6 us later.
    foreach row $regulator {
        lassign $row n code error calibration
        lappend codes $code
        lappend errors $error
        if {$code == 0 || $code == 63 || abs($error) > $limit_pct || $calibration < 12.0 || $calibration > 13.0} {
            lappend failures "sample $n: code $code, error $error %, CAL fell after $calibration us"
        }
    }

    set data [open [file join $work codes.txt] w]
    puts $data "# code model_draws transistor_samples"
    for {set code 0} {$code < 64} {incr code} {
        puts $data "$code [llength [lsearch -all $model_codes $code]] [llength [lsearch -all $codes $code]]"
    }
    close $data

    set doc [open [file join $root doc cal_sweep.md] w]
    puts $doc "<!-- Written by scripts/cal_sweep.tcl (make cal-sweep); do not edit. -->"
    puts $doc "# Calibration sweep\n"
    puts $doc "The power-up search was run over $count offsets on the model and over $samples mismatch samples on the transistors, both at typical (tt, 1.8 V, 27 C) with 1 mA as a resistive load. This sweep is not part of CI.\n"
    puts $doc "- Model: `model/pretrimo_model.sv` with the real `rtl/cal_logic.sv` in Icarus (`bench/cal_sweep_tb.sv`), parameters `model/tt.params`. Offsets are drawn by `\$dist_normal` with seed $seed and a sigma of $sigma_uv uV, the predicted untrimmed sigma, and added to the systematic offset at code 32. After CAL falls, the loop settles for 20 us and the VOUT error is read."
    puts $doc "- Transistors: `signoff sim signoff/pretrimo.toml regulator --corner tt --samples $samples --at iload=1e-3` (signoff's fixed mismatch seeds, sample 1 to $samples, one ngspice thread a run, eight at a time), with every leaf block extracted and FFEN high. The VOUT error is the mean VOUT from 70 to 80 us against 1.2 V. The untrimmed offsets come from the offset bench over the same number of samples (`signoff sim signoff/pretrimo.toml offset --corner tt --samples $samples`), at code 32 in unity gain. Its samples are drawn on a smaller netlist, so they are not the same dies as the regulator's and only the distributions are compared.\n"
    puts $doc "A draw fails when the code ends at 0 or 63, when CAL does not fall 13 cycles after reset (12.0 to 13.0 us on the transistors), or when the VOUT error exceeds $limit_pct %.\n"
    puts $doc "## Results\n"
    puts $doc "| | Model | Transistors |"
    puts $doc "|---|---|---|"
    puts $doc "| Draws | [llength $model] | [llength $regulator] of $samples |"
    puts $doc "| Untrimmed offset, mean and sigma | [format %.3f [mean $model_offsets]] mV, [format %.3f [sigma $model_offsets]] mV | [format %.3f [mean $offsets]] mV, [format %.3f [sigma $offsets]] mV ([llength $offsets] offset samples) |"
    puts $doc "| Final codes | [range_of $model_codes] | [range_of $codes] |"
    puts $doc "| VOUT error, mean and sigma | [format %.4f [mean $model_errors]] %, [format %.4f [sigma $model_errors]] % | [format %.4f [mean $errors]] %, [format %.4f [sigma $errors]] % |"
    puts $doc "| Largest VOUT error | [format %.4f [worst $model_errors]] % | [format %.4f [worst $errors]] % |"
    puts $doc "| Failed draws | [llength $model_failures] | [llength $failures] |"
    puts $doc "| Runs without figures | 0 | [llength $missing] |\n"
    foreach {title list} [list "Model failures" $model_failures "Transistor failures" $failures "Transistor runs without figures" $missing] {
        if {[llength $list]} {
            puts $doc "$title:\n"
            foreach item $list { puts $doc "- $item" }
            puts $doc ""
        }
    }
    puts $doc "The model draws only the amplifier's input offset, while each transistor sample also carries mismatch of the divider, the DAC units, the latch and ffrc (Mf against its sinks, about 2.5 mV at the input), so the transistors' codes and VOUT error spread wider. The offset bench holds O1 near 1.0 V in unity gain rather than at D1, so its mean also holds the first stage's finite-gain term (V_O1 - V_D1)/A1, which the search does not see because it compares O1 with D1. The sigmas are the figures to compare.\n"
    puts $doc "The histogram of final codes is `doc/images/cal_sweep.png`, drawn by `scripts/plot_datasheet.tcl` from `build/cal_sweep/codes.txt`."
    close $doc
}

# With --report, the runs already in build/cal_sweep are read again without simulating.
if {[info script] eq $::argv0} {
    file mkdir $work
    cd $root
    if {$argv ne "--report"} {
        model_sweep
        transistor_sweep
    }
    report [model_draws] [transistor_samples]
    puts "cal_sweep: wrote doc/cal_sweep.md"
}
