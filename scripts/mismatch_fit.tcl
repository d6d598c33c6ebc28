#!/usr/bin/env tclsh
namespace eval fit {}

# SPICE NUMBERS
proc fit::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# RESULTS FILE
# One pair a line, "TYPE WL_UM2 VTE_MV OFFSET_MV" with TYPE nfet or pfet, # for comments.
# A resistor pair is "res WL_UM2 R_KOHM DELTA_PCT", its relative difference in percent.
# Returns a dict keyed by {type wl vte}, each holding the list of offsets.
proc fit::read_pairs {path} {
    if {![file readable $path]} {
        error "results file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set groups [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path:$number: expected TYPE WL_UM2 VTE_MV OFFSET_MV, got '$line'"
        }
        lassign $fields type wl vte offset
        if {$type ni {nfet pfet res}} {
            error "$path:$number: unknown device type '$type'"
        }
        foreach name {wl vte offset} {
            if {![string is double -strict [set $name]]} {
                error "$path:$number: $name is not a number: '[set $name]'"
            }
        }
        if {$wl <= 0 || $vte <= 0} {
            error "$path:$number: area and V_TE (or R) must be positive"
        }
        # Resistor pairs group by area alone, since each pair's R carries its own draw.
        set bias [expr {$type eq "res" ? "-" : [format %.2f $vte]}]
        set key [list $type [format %.4g $wl] $bias]
        dict lappend groups $key $offset
    }
    if {[dict size $groups] == 0} {
        error "$path: no pairs"
    }
    return $groups
}

# GROUP STATISTICS
proc fit::variance {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a group needs at least two pairs"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / ($count - 1)}]
}

# PELGROM FIT
# For one device type, sigma^2 * WL = C_Vt^2 + (V_TE * C_beta)^2. A straight line through
# the groups in x = (V_TE/100 mV)^2 gives C_Vt^2 in (mV um)^2 as intercept and C_beta^2 in
# (% um)^2 as slope. Returns {c_vt c_beta slope}.
proc fit::pelgrom {groups type} {
    set xs {}
    set ys {}
    dict for {key offsets} $groups {
        lassign $key group_type wl vte
        if {$group_type ne $type} {
            continue
        }
        lappend xs [expr {($vte / 100.0) ** 2}]
        lappend ys [expr {[variance $offsets] * $wl}]
    }
    set count [llength $xs]
    if {$count < 2} {
        error "$type: need groups at two bias points, found $count"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "$type: every group has the same V_TE, so C_Vt and C_beta cannot be separated"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    # A negative slope means no beta mismatch was found, so the line is refitted flat.
    set c_beta 0.0
    if {$slope > 0} {
        set c_beta [expr {sqrt($slope)}]
    } else {
        set intercept $mean_y
    }
    if {$intercept <= 0} {
        error "$type: fitted C_Vt^2 is not positive ($intercept)"
    }
    return [list [expr {sqrt($intercept)}] $c_beta $slope]
}

# AREA-OPTIMAL SIZING
# Coefficients in mV um and % um, V_TE in mV, sigma in mV; areas in um^2.
proc fit::sizing {c_vt_n c_beta_n c_vt_p c_beta_p vte1 vte3 ratio sigma} {
    set beta_n [expr {$vte1 * $c_beta_n / 100.0}]
    set beta_p [expr {$vte1 * $c_beta_p / 100.0}]
    set f [expr {double($ratio) * $vte1 / $vte3}]
    set a_coef [expr {$beta_n ** 2 + $c_vt_n ** 2}]
    set b_coef [expr {$beta_p ** 2 + $f ** 2 * $c_vt_p ** 2}]
    set a [expr {sqrt($b_coef / $a_coef)}]
    set w1l1 [expr {($a_coef + $b_coef / $a) / $sigma ** 2}]
    set w3l3 [expr {$a * $w1l1}]
    return [dict create A $a_coef B $b_coef F $f a $a w1l1 $w1l1 w3l3 $w3l3]
}

proc fit::sigma_at {a_coef b_coef w1l1 w3l3 {r_coef 0.0} {wrlr 1.0}} {
    return [expr {sqrt($a_coef / $w1l1 + $b_coef / $w3l3 + $r_coef / $wrlr)}]
}

# RESISTOR MATCHING
# sigma(dR/R)^2 * WL = C_R^2 for every resistor group, so C_R in % um is the root of the
# mean of sigma^2 * WL over the groups.
proc fit::resistor_coefficient {groups} {
    set products {}
    dict for {key deltas} $groups {
        lassign $key type wl
        if {$type eq "res"} {
            lappend products [expr {[variance $deltas] * $wl}]
        }
    }
    if {[llength $products] == 0} {
        error "res: no resistor groups"
    }
    return [expr {sqrt([tcl::mathop::+ {*}$products] / [llength $products])}]
}

# DEGENERATED MIRROR
# F is measured at the drawn point and f_bare = (I_D3/I_D1) V_TE1/V_TE3 is the mirror's own
# gm3/gm1, so x/(1 + x) = 1 - F/f_bare. A mismatch dR/R of the source resistors moves the
# mirror current by x/(1 + x) dR/R, which is V_TE1 (I_D3/I_D1) x/(1 + x) dR/R at the input.
# Each area goes as the root of its coefficient.
proc fit::sizing_degenerated {c_vt_n c_beta_n c_vt_p c_beta_p c_r vte1 vte3 ratio f sigma} {
    set bare [sizing $c_vt_n $c_beta_n $c_vt_p $c_beta_p $vte1 $vte3 $ratio $sigma]
    set f_bare [dict get $bare F]
    if {$f <= 0 || $f >= $f_bare} {
        error "measured F $f must lie between 0 and the undegenerated $f_bare"
    }
    set share [expr {1.0 - $f / $f_bare}]
    set beta_p [expr {$vte1 * $c_beta_p / 100.0}]
    set a_coef [dict get $bare A]
    set b_coef [expr {$beta_p ** 2 + $f ** 2 * $c_vt_p ** 2}]
    set r_coef [expr {($vte1 * $ratio * $share * $c_r / 100.0) ** 2}]
    set a [expr {sqrt($b_coef / $a_coef)}]
    set a_r [expr {sqrt($r_coef / $a_coef)}]
    set w1l1 [expr {($a_coef + sqrt($a_coef * $b_coef) + sqrt($a_coef * $r_coef)) / $sigma ** 2}]
    return [dict create A $a_coef B $b_coef R $r_coef F $f F_bare $f_bare x [expr {$f_bare / $f - 1.0}] \
        a $a a_r $a_r w1l1 $w1l1 w3l3 [expr {$a * $w1l1}] wrlr [expr {$a_r * $w1l1}]]
}

# Both node voltages of one pair from the run's printed values.
proc fit::pair_voltages {voltages node_a node_b log} {
    if {![dict exists $voltages $node_a] || ![dict exists $voltages $node_b]} {
        error "no voltage for $node_a or $node_b in $log"
    }
    return [list [dict get $voltages $node_a] [dict get $voltages $node_b]]
}

# BENCH RUN
# Runs bench/pair_mismatch.sp at tt_mm in build/mismatch/ and writes pairs.txt there.
proc fit::run_bench {root seed} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set deck [file join $root bench pair_mismatch.sp]
    if {![file readable $deck]} {
        error "bench not found: $deck"
    }
    set work [file join $root build mismatch]
    file mkdir $work

    # One gm probe per group instance gives V_TE = I_D/gm of its first pair.
    set probes {}
    set channel [open $deck r]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^X(\S+)\s+vdd\s+([np])pairs\s+w=(\S+)\s+l=(\S+)\s+id=(\S+)} $line -> name type w l id]} {
            set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8"}]
            lappend probes [string tolower $name] $type [expr {[spice_number $w] * [spice_number $l]}] \
                [spice_number $id] "@m.x[string tolower $name].x0.xa.m$device\[gm\]"
        }
    }
    close $channel
    if {[llength $probes] == 0} {
        error "no pair groups found in $deck"
    }
    set resistors {}
    set channel [open $deck r]
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^X(\S+)\s+vdd\s+rpairs\s+w=(\S+)\s+l=(\S+)\s+ir=(\S+)} $line -> name w l current]} {
            lappend resistors [string tolower $name] [expr {[spice_number $w] * [spice_number $l]}] [spice_number $current]
        }
    }
    close $channel

    set run [file join $work run.sp]
    set channel [open $run w]
    puts $channel "Pair mismatch run, tt_mm"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt_mm"
    puts $channel ".param vdd=1.8"
    puts $channel ".temp 27"
    puts $channel ".options seed=$seed"
    puts $channel ".include $deck"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "print all"
    foreach {name type wl id probe} $probes {
        puts $channel "print $probe"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    # The kit needs ngspice's HSPICE compatibility, read from .spiceinit in the run folder.
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    set log [file join $work run.log]
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b run.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed, see $log: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set voltages [dict create]
    foreach {all node value} [regexp -all -inline -line {^(\S+) = ([-+0-9.eE]+)$} $text] {
        dict set voltages [string tolower $node] $value
    }

    # Every pair of a group is written with the group's mean V_TE.
    set vte_lists [dict create]
    foreach {name type wl id probe} $probes {
        if {![dict exists $voltages [string tolower $probe]]} {
            error "no gm for $name in $log"
        }
        set group [regsub {_[0-9]+$} $name {}]
        dict lappend vte_lists $group [expr {1e3 * $id / [dict get $voltages [string tolower $probe]]}]
    }

    set lines [list "# type wl_um2 vte_mv offset_mv, tt_mm, seed $seed"]
    foreach {name type wl id probe} $probes {
        set vtes [dict get $vte_lists [regsub {_[0-9]+$} $name {}]]
        set vte [expr {[tcl::mathop::+ {*}$vtes] / [llength $vtes]}]
        set device [expr {$type eq "n" ? "nfet" : "pfet"}]
        for {set pair 0} {$pair < 10} {incr pair} {
            lassign [pair_voltages $voltages x$name.x$pair.ga x$name.x$pair.gb $log] va vb
            lappend lines [format "%s %.4g %.2f %.4f" $device $wl $vte [expr {1e3 * ($va - $vb)}]]
        }
    }
    foreach {name wl current} $resistors {
        for {set pair 0} {$pair < 10} {incr pair} {
            lassign [pair_voltages $voltages x$name.x$pair.ra x$name.x$pair.rb $log] va vb
            set kohm [expr {($va + $vb) / 2.0 / $current / 1e3}]
            lappend lines [format "res %.4g %.4f %.4f" $wl $kohm [expr {200.0 * ($va - $vb) / ($va + $vb)}]]
        }
    }

    set pairs [file join $work pairs.txt]
    set channel [open $pairs w]
    puts $channel [join $lines \n]
    close $channel
    return $pairs
}

# MAIN
proc fit::main {argv} {
    set options [dict create -results "" -vte1 62.0 -vte3 57.5 -ratio 1.249 -f 0.572 -sigma 1.5 \
        -area1 112 -area3 70 -arear 53.0 -seed 1]
    if {[llength $argv] % 2} {
        error "options come in pairs: $argv"
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            error "unknown option $name, known: [dict keys $options]"
        }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {$name ni {-results -area1 -area3 -arear -f} && ![string is double -strict $value]} {
            error "$name needs a number, got '$value'"
        }
    }
    dict with options {}

    set root [file normalize [file join [file dirname [info script]] ..]]
    if {${-results} eq ""} {
        set results [run_bench $root ${-seed}]
    } else {
        set results ${-results}
    }
    set groups [read_pairs $results]

    puts "# results: $results"
    dict for {key offsets} $groups {
        lassign $key type wl vte
        if {$type eq "res"} {
            puts [format "# group res WL %s um2: %d pairs, sigma %.3f %%" \
                $wl [llength $offsets] [expr {sqrt([variance $offsets])}]]
        } else {
            puts [format "# group %s WL %s um2 V_TE %s mV: %d pairs, sigma %.3f mV" \
                $type $wl $vte [llength $offsets] [expr {sqrt([variance $offsets])}]]
        }
    }

    lassign [pelgrom $groups nfet] c_vt_n c_beta_n slope_n
    lassign [pelgrom $groups pfet] c_vt_p c_beta_p slope_p
    foreach type {n p} {
        set slope [set slope_$type]
        if {$slope <= 0} {
            puts [format "# %sfet: fitted C_beta^2 is %.3g (%%um)^2, so no beta mismatch is found" $type $slope]
        }
    }
    # An empty -f sizes the mirror without degeneration, from its own gm3/gm1.
    if {${-f} eq ""} {
        set size [sizing $c_vt_n $c_beta_n $c_vt_p $c_beta_p ${-vte1} ${-vte3} ${-ratio} ${-sigma}]
        dict set size R 0.0
        dict set size wrlr ""
    } else {
        set c_r [resistor_coefficient $groups]
        set size [sizing_degenerated $c_vt_n $c_beta_n $c_vt_p $c_beta_p $c_r \
            ${-vte1} ${-vte3} ${-ratio} ${-f} ${-sigma}]
    }

    puts [format "c_vt_n_mv_um = %.3f" $c_vt_n]
    puts [format "c_vt_p_mv_um = %.3f" $c_vt_p]
    puts [format "c_beta_n_pct_um = %.3f" $c_beta_n]
    puts [format "c_beta_p_pct_um = %.3f" $c_beta_p]
    if {${-f} ne ""} {
        puts [format "c_r_pct_um = %.3f" $c_r]
    }
    puts [format "vte1_mv = %g" ${-vte1}]
    puts [format "vte3_mv = %g" ${-vte3}]
    puts [format "sigma_target_mv = %g" ${-sigma}]
    puts [format "A_mv2_um2 = %.2f" [dict get $size A]]
    puts [format "B_mv2_um2 = %.2f" [dict get $size B]]
    if {${-f} ne ""} {
        puts [format "R_mv2_um2 = %.3f" [dict get $size R]]
        puts [format "F_bare = %.4f" [dict get $size F_bare]]
        puts [format "x = %.4f" [dict get $size x]]
    }
    puts [format "F = %.4f" [dict get $size F]]
    puts [format "a = %.4f" [dict get $size a]]
    puts [format "w1l1_um2 = %.2f" [dict get $size w1l1]]
    puts [format "w3l3_um2 = %.2f" [dict get $size w3l3]]
    if {${-f} ne ""} {
        puts [format "wrlr_um2 = %.2f" [dict get $size wrlr]]
    }
    if {${-area1} ne "" && ${-area3} ne ""} {
        set area_r [expr {${-arear} eq "" || ${-f} eq "" ? 1.0 : ${-arear}}]
        puts [format "sigma_drawn_mv = %.3f" [sigma_at [dict get $size A] [dict get $size B] ${-area1} ${-area3} \
            [dict get $size R] $area_r]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} message]} {
        puts stderr "mismatch_fit: $message"
        exit 1
    }
}
