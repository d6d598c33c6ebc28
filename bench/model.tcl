#!/usr/bin/env tclsh
# The block runs at one corner, the model's parameters from them, and the load step of the model
# against the load step of the transistors. signoff runs it with the corner's header and netlist.

set root [file normalize [file join [file dirname [info script]] ..]]

# DECKS
# Each deck prints its readings as "name = value". A deck that fails, or a reading that is
# missing or not a number, stops the bench.
proc spice {name body readings} {
    global dir
    set deck [file join $dir $name.sp]
    set file [open $deck w]
    puts $file "Model characterisation: $name"
    puts $file ".include $::env(SIGNOFF_HEADER)"
    puts $file ".include $::env(SIGNOFF_NETLIST)"
    puts $file $body
    puts $file ".end"
    close $file
    set status [catch {exec ngspice -b $deck >& [file join $dir $name.log]} message]
    set log [read_file [file join $dir $name.log]]
    if {$status || [regexp -line {^\s*(Error|ERROR)\M} $log]} {
        error "model: deck $name failed, see $dir/$name.log"
    }
    return [readings $log $readings "deck $name"]
}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Values printed as "name = value", each name of the list required and numeric.
proc readings {log names what} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([\w()]+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name] || ![finite [dict get $values $name]]} {
            error "model: $what printed no number for $name"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc high {} { return $::env(SIGNOFF_VDD) }

# PASS DEVICE DC
# A servo on the gate holds VOUT at the target while a resistor draws the current there, so
# each instance finds its gate voltage in one operating point. gm comes from a 1% current step
# and gds from a 10 mV step of VOUT at the same current. The loads are resistors, because an
# ideal sink lets the operating point settle with the pass device off, and a VOUT more than 1%
# off its target stops the bench.
proc check_servo {readings points} {
    foreach {tag current target} $points {
        set vout [dict get $readings v(vout_$tag)]
        if {abs($vout - $target) > 0.01 * $target} {
            error "model: the pass device servo left VOUT at $vout V against $target V ($tag)"
        }
    }
}

proc pass_dc {} {
    set points {
        lo 1e-4 1.2  lo_step 1.01e-4 1.2  lo_vout 1e-4 1.21
        hi 1e-3 1.2  hi_step 1.01e-3 1.2  hi_vout 1e-3 1.21
    }
    set body "Vin vin 0 {vdd}\nVbias bias 0 {vdd - 0.8}\n"
    set load [dict create]
    foreach {tag current target} $points {
        dict set load $tag [expr {$target / $current}]
        append body "Xpass_$tag vin g_$tag vout_$tag pass_device\n"
        append body "Rload_$tag vout_$tag 0 [dict get $load $tag]\n"
        append body "Vtarget_$tag target_$tag 0 $target\n"
        append body "Eservo_$tag g_$tag bias vout_$tag target_$tag 1000\n"
    }
    append body ".control\nop\n"
    foreach tag [dict keys $load] {
        append body "print v(g_$tag) v(vout_$tag)\n"
    }
    append body ".endc\n"
    set names {}
    foreach tag [dict keys $load] {
        lappend names v(g_$tag) v(vout_$tag)
    }
    set v [spice pass_dc $body $names]

    check_servo $v $points
    set drawn [dict create]
    foreach {tag current target} $points {
        dict set drawn $tag [expr {[dict get $v v(vout_$tag)] / [dict get $load $tag]}]
    }

    # The currents are read at the servoed VOUT, not at the target.
    set result [dict create]
    foreach level {lo hi} {
        set vg [dict get $v v(g_$level)]
        set current [dict get $drawn $level]
        set step [expr {[dict get $drawn ${level}_step] - $current}]
        set gm [expr {$step / ($vg - [dict get $v v(g_${level}_step)])}]
        set dvsd [expr {[dict get $v v(vout_$level)] - [dict get $v v(vout_${level}_vout)]}]
        set shift [expr {[dict get $drawn ${level}_vout] - $current}]
        set gds [expr {($shift + $gm * ([dict get $v v(g_${level}_vout)] - $vg)) / $dvsd}]
        if {$gm <= 0 || $gds <= 0} {
            error "model: pass device at $current A gave gm $gm and gds $gds"
        }
        dict set result vg_$level $vg
        dict set result gm_$level $gm
        dict set result gds_$level $gds
        dict set result vsg_$level [expr {[high] - $vg}]
    }
    return $result
}

# SMALL-SIGNAL CAPACITANCES AND PASSIVES
# At 100 kHz: the pass gate and drain at both currents, Cc and Rz seen from G into a shorted
# VOUT, the output capacitor, and the divider at 1.2 V.
proc passives {pass} {
    set vg_lo [dict get $pass vg_lo]
    set vg_hi [dict get $pass vg_hi]
    set body "Vin vin 0 {vdd}\n"
    foreach level {lo hi} vg [list $vg_lo $vg_hi] {
        append body "Xgate_$level vin gg_$level gd_$level pass_device\n"
        append body "Vgg_$level gg_$level 0 $vg ac 1\nVgd_$level gd_$level 0 1.2\n"
        append body "Xdrain_$level vin dg_$level dd_$level pass_device\n"
        append body "Vdg_$level dg_$level 0 $vg\nVdd_$level dd_$level 0 1.2 ac 1\n"
    }
    append body "Xmiller mg md 0 miller\nVmg mg 0 [expr {($vg_lo + $vg_hi) / 2}] ac 1\nVmd md 0 1.2\n"
    append body "Xcap cout 0 output_cap\nVcap cout 0 1.2 ac 1\n"
    append body "Xdiv dvout dfb 0 divider\nVdiv dvout 0 1.2\n"
    append body ".control\nop\nprint i(vdiv) v(dfb)\nac lin 1 100k 100k\n"
    append body "let w = 2 * pi * 100e3\n"
    foreach level {lo hi} {
        append body "let cgg_$level = abs(imag(i(vgg_$level))) / w\n"
        append body "let cgd_$level = abs(imag(i(vgd_$level))) / w\n"
        append body "let cdd_$level = abs(imag(i(vdd_$level))) / w\n"
        append body "print cgg_$level cgd_$level cdd_$level\n"
    }
    append body "let zm = 1 / i(vmd)\nlet rz = real(zm)\nlet cc = 1 / (w * abs(imag(zm)))\n"
    append body "let c_out = abs(imag(i(vcap))) / w\nprint rz cc c_out\n.endc\n"
    set names {i(vdiv) v(dfb) cgg_lo cgd_lo cdd_lo cgg_hi cgd_hi cdd_hi rz cc c_out}
    return [spice passives $body $names]
}

# FIRST STAGE
# error_amp with its bias, the trim DAC and ffrc in run state, INN at VREF and O1 held by a
# source. The current into that source is the stage's output current: gm1 from +-1 mV at the
# input, r1 from +-10 mV at O1, the tail from +-0.3 V, and c_o1 at 100 kHz.
proc stage_netlist {vo1 code} {
    set body "Vin vin 0 {vdd}\nXbias vin 0 nbias bias\n"
    append body "Xamp vin 0 inp inn o1 d1 nbias error_amp\n"
    append body "Xdac vin 0 nbias trim5 trim4 trim3 trim2 trim1 trim0 d1 o1 trim_dac\n"
    append body "Xffrc vin 0 nbias ffen cal o1 ffrc\nVffen ffen 0 {vdd}\nVcal cal 0 0\n"
    append body "Vinn inn 0 1.0\nVinp inp 0 1.0\nVo1 o1 0 $vo1 ac 1\n"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        append body "Vtrim$bit trim$bit 0 $level\n"
    }
    return $body
}

proc first_stage {vo1} {
    set body [stage_netlist $vo1 32]
    append body ".control\n"
    set points [list plus vinp 1.001 minus vinp 0.999 high vo1 [expr {$vo1 + 0.01}] \
        low vo1 [expr {$vo1 - 0.01}] source vinp 1.3 sink vinp 0.7]
    foreach {tag source value} $points {
        append body "alter $source dc = $value\nop\nlet i_$tag = i(vo1)\nprint i_$tag\n"
        append body "alter vinp dc = 1.0\nalter vo1 dc = $vo1\n"
    }
    append body "op\nprint v(d1)\nac lin 1 100k 100k\nlet c_o1 = abs(imag(i(vo1))) / (2 * pi * 100e3)\nprint c_o1\n.endc\n"
    set v [spice first_stage $body {i_plus i_minus i_high i_low i_source i_sink v(d1) c_o1}]

    # The current into the held source is the current that the stage drives into O1.
    set gm1 [expr {([dict get $v i_plus] - [dict get $v i_minus]) / 0.002}]
    set r1 [expr {0.02 / ([dict get $v i_low] - [dict get $v i_high])}]
    set i_tail [expr {(abs([dict get $v i_source]) + abs([dict get $v i_sink])) / 2}]
    if {$gm1 <= 0 || $r1 <= 0} {
        error "model: first stage gave gm1 $gm1 and r1 $r1"
    }
    return [dict create gm1 $gm1 r1 $r1 i_tail $i_tail c_o1 [dict get $v c_o1] v_d1 [dict get $v v(d1)]]
}

# CALIBRATION POINT
# O1 held at D1, as the equalizer leaves it: the residual current at codes 32, 0 and 63 gives
# the systematic offset at code 32 and the mean step of one code, both referred to the input.
proc calibration {stage} {
    set gm1 [dict get $stage gm1]
    set v_d1 [dict get $stage v_d1]
    set body [stage_netlist $v_d1 32]
    append body ".control\nop\nlet i_32 = i(vo1)\nprint i_32\n"
    append body "alter vtrim5 dc = 0\nop\nlet i_0 = i(vo1)\nprint i_0\n"
    foreach bit {5 4 3 2 1 0} {
        append body "alter vtrim$bit dc = [high]\n"
    }
    append body "op\nlet i_63 = i(vo1)\nprint i_63\n.endc\n"
    set v [spice calibration $body {i_32 i_0 i_63}]

    set v_sys [expr {[dict get $v i_32] / $gm1}]
    set lsb [expr {([dict get $v i_0] - [dict get $v i_63]) / (63 * $gm1)}]
    if {$lsb <= 0} {
        error "model: the trim DAC step came out as $lsb V"
    }
    return [dict create v_sys $v_sys lsb $lsb]
}

# PARAMETERS
proc write_params {path values} {
    set file [open $path w]
    puts $file "# Written by bench/model.tcl at corner $::env(SIGNOFF_CORNER) ($::env(SIGNOFF_VDD) V, $::env(SIGNOFF_TEMP) C), SI units"
    foreach name {
        vin vref beta r_div gm1 r1 i_tail c_o1 v_d1 v_sys lsb
        i_lo i_hi vsg_lo gm_lo gm_hi gds_lo gds_hi cgs_lo cgs_hi cgd cdb rz cc c_out
    } {
        puts $file [format "%-7s %.6g" $name [dict get $values $name]]
    }
    close $file
}

proc characterise {} {
    set pass [pass_dc]
    set passive [passives $pass]
    set stage [first_stage [expr {([dict get $pass vg_lo] + [dict get $pass vg_hi]) / 2}]]
    set trim [calibration $stage]

    set p [dict merge $stage $trim]
    dict set p vin [high]
    dict set p vref 1.0
    dict set p beta [expr {[dict get $passive v(dfb)] / 1.2}]
    dict set p r_div [expr {1.2 / abs([dict get $passive i(vdiv)])}]
    dict set p i_lo 1e-4
    dict set p i_hi 1e-3
    dict set p vsg_lo [dict get $pass vsg_lo]
    foreach level {lo hi} {
        dict set p gm_$level [dict get $pass gm_$level]
        dict set p gds_$level [dict get $pass gds_$level]
        dict set p cgs_$level [expr {[dict get $passive cgg_$level] - [dict get $passive cgd_$level]}]
    }
    set cgd [expr {([dict get $passive cgd_lo] + [dict get $passive cgd_hi]) / 2}]
    dict set p cgd $cgd
    dict set p cdb [expr {([dict get $passive cdd_lo] + [dict get $passive cdd_hi]) / 2 - $cgd}]
    foreach name {rz cc c_out} {
        dict set p $name [dict get $passive $name]
    }
    return $p
}

# LOAD STEP OF THE TRANSISTORS
# bench/load_step.sp on the corner's netlist. The core's own includes are dropped, because
# the netlist holds every block, drawn ones as extracted.
proc transistor_step {} {
    global root
    set core [regsub -all -line {^\.include.*$} [read_file [file join $root design/pretrimo_core.spice]] ""]
    set deck [read_file [file join $root bench/load_step.sp]]
    set deck [join [lrange [split $deck \n] 1 end] \n]
    set deck [regsub -all -line {^\.include\s+\.\./design/\S+$} $deck ""]
    set deck [regsub -all -line {^\.include\s+(\S+\.inc)$} $deck ".include $root/bench/\\1"]
    set deck [regsub -all -line {^\.end$} $deck ""]
    set v [spice transistor_step "$core\n$deck" {undershoot_mv}]
    return [dict get $v undershoot_mv]
}

# LOAD STEP OF THE MODEL
proc model_step {params} {
    global root dir
    set vvp [file join $dir load_step.vvp]
    exec iverilog -g2012 -o $vvp [file join $root model/pretrimo_model.sv] [file join $root model/load_step_tb.sv]
    if {[catch {exec vvp -n $vvp +params=$params +wave=[file join $dir model_step.txt]} log]} {
        error "model: the model's load step failed: $log"
    }
    return [dict get [readings $log {undershoot_mv} "the model"] undershoot_mv]
}

# RUN FOLDER
# ngspice reads .spiceinit from the folder it starts in: one thread, ten digits.
proc prepare {} {
    global dir
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "model: $name is not set, so there is no corner to run"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set spiceinit [open [file join $dir .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa"
    close $spiceinit
    cd $dir
}

if {[info script] eq $::argv0} {
    if {[catch {
        prepare
        set params [file join $dir model.params]
        write_params $params [characterise]
        set model [model_step $params]
        set transistors [transistor_step]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "model_undershoot_mv = %.3f" $model]
    puts [format "transistor_undershoot_mv = %.3f" $transistors]
    puts [format "undershoot_error_pct = %.2f" [expr {100.0 * abs($model - $transistors) / $transistors}]]
}
