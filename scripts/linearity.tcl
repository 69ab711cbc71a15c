#!/usr/bin/env tclsh
# linearity.tcl: DC map and THD against level from the real-number model, fitted at three corners

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt fast_hot slow_hot}
set full_scale 0.25
set points 256
set levels 10
set last_harmonic 9
set floor_dbc -150.0
set parameter_names {k_per_v vx_fs_v vx_os_mv vy_os_mv vout_os_mv a3x_per_v2 a3y_per_v2 q3}

source [file join $root scripts figures.tcl]

namespace eval linearity {}

# Amplitudes of harmonics 1 to last of one period of samples.
proc linearity::harmonics {samples last} {
    set count [llength $samples]
    if {$count == 0} { error "no samples" }
    if {$count <= 2*$last} { error "$count samples can't resolve harmonic $last" }
    foreach v $samples {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "sample '$v' is no number"
        }
    }
    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set k 1} {$k <= $last} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach v $samples {
            set phase [expr {2.0*$pi*$k*$n/$count}]
            set re [expr {$re + $v*cos($phase)}]
            set im [expr {$im - $v*sin($phase)}]
            incr n
        }
        lappend amplitudes [expr {2.0*hypot($re, $im)/$count}]
    }
    return $amplitudes
}

proc linearity::dbc {ratio} {
    return [expr {20.0*log10(max($ratio, 1e-15))}]
}

# THD from harmonics 2 to last, HD2 and HD3, all in dBc.
proc linearity::distortion {samples {last 9}} {
    set amplitudes [linearity::harmonics $samples $last]
    set fundamental [lindex $amplitudes 0]
    set peak [tcl::mathfunc::max {*}[lmap v $samples {expr {abs($v)}}]]
    if {$fundamental <= 1e-9*$peak || $fundamental == 0.0} { error "no fundamental" }
    set power 0.0
    foreach a [lrange $amplitudes 1 end] { set power [expr {$power + $a*$a}] }
    return [dict create \
        thd [linearity::dbc [expr {sqrt($power)/$fundamental}]] \
        hd2 [linearity::dbc [expr {[lindex $amplitudes 1]/$fundamental}]] \
        hd3 [linearity::dbc [expr {[lindex $amplitudes 2]/$fundamental}]]]
}


proc linearity::fmt_dbc {value} {
    global floor_dbc
    if {$value < $floor_dbc} { return "below [format %.0f $floor_dbc]" }
    return [format %.2f $value]
}

# The model parameters as tb_sweep wants them, in volts.
proc linearity::model_options {figures} {
    set values [dict create \
        K       [dict get $figures k_per_v] \
        vx_fs   [dict get $figures vx_fs_v] \
        vx_os   [expr {[dict get $figures vx_os_mv]*1e-3}] \
        vy_os   [expr {[dict get $figures vy_os_mv]*1e-3}] \
        vout_os [expr {[dict get $figures vout_os_mv]*1e-3}] \
        a3x     [dict get $figures a3x_per_v2] \
        a3y     [dict get $figures a3y_per_v2] \
        q3      [dict get $figures q3]]
    set options {}
    dict for {name value} $values { lappend options [format "-Ptb_sweep.%s=%.12g" $name $value] }
    return $options
}

# Reads tb_sweep's output: the map as {vx vy vout} rows and, for the X and Y
# sweeps, level -> {vout list} {plain list}. Every line must be known.
proc linearity::read_sweep {file} {
    global points levels
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh

    set map {}
    set waves {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {[regexp {: \$finish called at} $line]} { continue }
        set tag [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {!(($tag eq "map" && [llength $values] == 3) || ($tag in {x y} && [llength $values] == 5))} {
            error "$file: unknown line '$line'"
        }
        foreach v $values {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "$file: '$line' holds no number"
            }
        }
        if {$tag eq "map"} {
            lappend map $values
        } else {
            dict lappend waves $tag $values
        }
    }

    # stimulus check
    if {[llength $map] != 41*41} { error "$file: [llength $map] map lines, wanted [expr {41*41}]" }
    set k 0
    for {set i 0} {$i <= 40} {incr i} {
        for {set j 0} {$j <= 40} {incr j} {
            lassign [lindex $map $k] vx vy
            if {abs($vx - (-0.5 + 0.025*$i)) > 1e-6 || abs($vy - (-0.5 + 0.025*$j)) > 1e-6} {
                error "$file: map point $k reads ($vx, $vy)"
            }
            incr k
        }
    }
    set pi [expr {acos(-1.0)}]
    set sweeps {}
    foreach tag {x y} {
        if {![dict exists $waves $tag]} { error "$file: no $tag sweep" }
        set rows [dict get $waves $tag]
        if {[llength $rows] != $levels*$points} {
            error "$file: [llength $rows] lines of the $tag sweep, wanted [expr {$levels*$points}]"
        }
        set k 0
        for {set level 1} {$level <= $levels} {incr level} {
            set out {}
            set plain {}
            for {set n 0} {$n < $points} {incr n} {
                lassign [lindex $rows $k] got_level got_n vin vout vout_plain
                set want [expr {0.05*$level*sin(2.0*$pi*$n/$points)}]
                if {$got_level != $level || $got_n != $n || abs($vin - $want) > 1e-9} {
                    error "$file: $tag sweep line $k reads level $got_level point $got_n at $vin V"
                }
                lappend out $vout
                lappend plain $vout_plain
                incr k
            }
            dict set sweeps $tag $level [list $out $plain]
        }
    }
    return [list $map $sweeps]
}

# Worst and rms deviation of the map from k*Vx*Vy, in %FS, and where the worst sits.
proc linearity::map_error {map k} {
    global full_scale
    set worst -1.0
    set where {}
    set sum 0.0
    foreach row $map {
        lassign $row vx vy vout
        set deviation [expr {$vout - $k*$vx*$vy}]
        set sum [expr {$sum + $deviation*$deviation}]
        if {abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
            set where [list $vx $vy $deviation]
        }
    }
    set rms [expr {sqrt($sum/[llength $map])}]
    return [dict create worst [expr {100*$worst/$full_scale}] rms [expr {100*$rms/$full_scale}] \
        deviation [expr {100*[lindex $where 2]/$full_scale}] vx [lindex $where 0] vy [lindex $where 1]]
}

# One corner: signoff's model bench, then the model in Icarus. Returns a dict
# of results; errors carry the reason.
proc linearity::corner {corner} {
    global root parameter_names levels last_harmonic
    set out build/signoff/linearity_$corner
    set log build/signoff/linearity_$corner.log
    set command [list signoff sim signoff/phoquad.toml model --corner $corner --out $out -j 1]
    puts "== [join $command]"
    set start [clock seconds]
    set code [catch {exec {*}$command >$log 2>@1} message]
    set seconds [expr {[clock seconds] - $start}]
    set fh [open $log r]
    set said [read $fh]
    close $fh
    puts -nonewline $said
    if {$code} {
        set last [lindex [split [string trim $said] \n] end]
        error "signoff sim exited with an error after $seconds s ('[string trim $last]'), see $log"
    }
    set rows [lsearch -all -inline -regexp [split $said \n] {^row model_agreement}]
    if {[llength $rows] != 1} { error "signoff sim printed no row model_agreement, see $log" }

    set run_log $out/spec/model/$corner/command.log
    set figures [figures::read $run_log [concat $parameter_names err_pct_fs]]

    # model in Icarus
    set work build/linearity/$corner
    file delete -force $work
    file mkdir $work
    set vvp $work/sweep.vvp
    set text $work/sweep.txt
    if {[catch {
        exec iverilog -g2012 {*}[linearity::model_options $figures] -o $vvp \
            [file join $root model phoquad.sv] [file join $root model tb_sweep.sv] 2>@1
        exec vvp -n $vvp >$text 2>@1
    } message]} { error "model run: $message" }
    lassign [linearity::read_sweep $text] map sweeps

    set result [dict create command [join $command] seconds $seconds row [lindex $rows 0] \
        run_log $run_log text $text figures $figures]
    dict set result map $map
    dict set result map_fit [linearity::map_error $map [dict get $figures k_per_v]]
    dict set result map_unit [linearity::map_error $map 1.0]
    foreach tag {x y} {
        for {set level 1} {$level <= $levels} {incr level} {
            lassign [dict get $sweeps $tag $level] out plain
            dict set result thd $tag $level linearized [linearity::distortion $out $last_harmonic]
            dict set result thd $tag $level plain [linearity::distortion $plain $last_harmonic]
        }
    }
    return $result
}

proc linearity::where {map} {
    return [format "Vx %+.3f V, Vy %+.3f V" [dict get $map vx] [dict get $map vy]]
}

proc linearity::write_record {path results failures} {
    global corners levels parameter_names
    set fh [open $path w]
    puts $fh "# Linearity of the real-number model"
    puts $fh ""
    puts $fh "Generated by scripts/linearity.tcl (`make linearity`, which runs `tclsh scripts/linearity.tcl`)"
    puts $fh "on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]. Every figure here comes from the model"
    puts $fh "(model/phoquad.sv, driven by model/tb_sweep.sv in Icarus) with the parameters fitted at that"
    puts $fh "corner by signoff's model bench, not from a transistor simulation. The one exception is"
    puts $fh "err_pct_fs, the model bench's own comparison of the model with the transistors over its 5 x 5"
    puts $fh "grid, which is copied here as printed. Besides tt, the corners are fast_hot and slow_hot, the"
    puts $fh "two with the worst X THD, Y THD and product error in the schematic CI run before the layout"
    puts $fh "(runs/before_layout). The corner runs are:"
    puts $fh ""
    puts $fh "| Corner | Command | Run log | Wall time |"
    puts $fh "|---|---|---|---|"
    foreach corner $corners {
        if {![dict exists $results $corner]} { continue }
        set r [dict get $results $corner]
        puts $fh "| $corner | `[dict get $r command]` | [dict get $r run_log] | [dict get $r seconds] s |"
    }
    puts $fh ""
    puts $fh "The map covers Vx and Vy from -0.5 to 0.5 V in 41 steps each; the whole of it, Vout at each"
    puts $fh "of the 1681 points, is in runs/linearity_map_<corner>.csv beside this record. Its deviation is Vout - K·Vx·Vy"
    puts $fh "as a share of the full-scale product (0.25 V), once with the fitted K and once with K = 1/V,"
    puts $fh "so the second includes the gain error. The THD sweeps drive one input with a sine of 10 % to"
    puts $fh "100 % of full scale (0.05 to 0.5 V amplitude) and hold the other at +0.4 V. One period is"
    puts $fh "sampled at 256 points through the static model, and THD sums harmonics 2 to 9. The model is"
    puts $fh "odd in each input apart from its offsets, so HD2 comes from vx_os and vy_os alone."
    puts $fh ""
    puts $fh "The plain quad is the same model with the predistortion taken out. Its X path gives the quad"
    puts $fh "the ratio x = tanh((Vx - vx_os)/vx_fs) in place of the transconductor's ratio, because the"
    puts $fh "quad then sees the bare base voltage 2·VT·(Vx - vx_os)/vx_fs. The quad's own cubic (q3) and"
    puts $fh "the Y path are kept, so the small-signal K is the same. The Y path does not pass through the"
    puts $fh "predistortion, so its plain-quad THD only confirms that it is unchanged."
    puts $fh ""

    if {[llength $failures]} {
        puts $fh "## Failures"
        puts $fh ""
        puts $fh "These corners have no figures:"
        puts $fh ""
        foreach {corner reason} $failures { puts $fh "- $corner: [string map {\n { }} $reason]" }
        puts $fh ""
    }

    set done [lmap corner $corners {expr {[dict exists $results $corner] ? $corner : [continue]}}]
    if {[llength $done]} {
        puts $fh "## Summary"
        puts $fh ""
        puts $fh "THD is at 80 % of full scale (0.4 V amplitude)."
        puts $fh ""
        puts $fh "| Corner | Worst map deviation, fitted K (%FS) | Worst, K = 1/V (%FS) | X THD (dBc) | X THD, plain quad (dBc) | Y THD (dBc) | Y THD, plain quad (dBc) |"
        puts $fh "|---|---|---|---|---|---|---|"
        foreach corner $done {
            set r [dict get $results $corner]
            set cells [list $corner \
                [format %.4f [dict get $r map_fit worst]] [format %.4f [dict get $r map_unit worst]]]
            foreach tag {x y} {
                foreach kind {linearized plain} {
                    lappend cells [linearity::fmt_dbc [dict get $r thd $tag 8 $kind thd]]
                }
            }
            puts $fh "| [join $cells { | }] |"
        }
        puts $fh ""
    }

    foreach corner $done {
        set r [dict get $results $corner]
        set f [dict get $r figures]
        puts $fh "## $corner"
        puts $fh ""
        puts $fh "signoff sim printed: `[dict get $r row]`. The fitted parameters:"
        puts $fh ""
        puts $fh "| Parameter | Value |"
        puts $fh "|---|---|"
        foreach name $parameter_names { puts $fh "| $name | [dict get $f $name] |" }
        puts $fh "| err_pct_fs (model against the transistors, 5 x 5 grid) | [dict get $f err_pct_fs] |"
        puts $fh ""
        puts $fh "| DC map | Worst deviation (%FS) | At | Rms (%FS) |"
        puts $fh "|---|---|---|---|"
        foreach {label key} [list "K = [dict get $f k_per_v] 1/V (fitted)" map_fit "K = 1/V" map_unit] {
            set m [dict get $r $key]
            puts $fh [format "| %s | %+.4f | %s | %.4f |" $label [dict get $m deviation] [linearity::where $m] [dict get $m rms]]
        }
        puts $fh ""
        foreach tag {x y} held {Y X} {
            set port [string toupper $tag]
            puts $fh "$port THD, $held at +0.4 V (dBc):"
            puts $fh ""
            puts $fh "| Level (%FS) | Amplitude (V) | THD | HD2 | HD3 | THD, plain quad | HD2, plain quad | HD3, plain quad |"
            puts $fh "|---|---|---|---|---|---|---|---|"
            for {set level 1} {$level <= $levels} {incr level} {
                set cells [list [expr {10*$level}] [format %.2f [expr {0.05*$level}]]]
                foreach kind {linearized plain} {
                    foreach figure {thd hd2 hd3} {
                        lappend cells [linearity::fmt_dbc [dict get $r thd $tag $level $kind $figure]]
                    }
                }
                puts $fh "| [join $cells { | }] |"
            }
            puts $fh ""
        }
    }
    close $fh
}

# The whole map as a matrix: one line a Vx, one column a Vy, Vout in mV.
proc linearity::write_map {path corner map} {
    set fh [open $path w]
    puts $fh "# Generated by scripts/linearity.tcl (make linearity): the real-number model's DC map at $corner,"
    puts $fh "# Vout (mV) with the parameters fitted at $corner; one line a Vx, one column a Vy, both -0.5 ... 0.5 V in 0.025 V steps"
    set header {vx_v/vy_v}
    for {set j 0} {$j <= 40} {incr j} { lappend header [format %.3f [expr {-0.5 + 0.025*$j}]] }
    puts $fh [join $header ,]
    for {set i 0} {$i <= 40} {incr i} {
        set line [list [format %.3f [expr {-0.5 + 0.025*$i}]]]
        for {set j 0} {$j <= 40} {incr j} {
            lappend line [format %.3f [expr {1e3*[lindex $map [expr {41*$i + $j}] 2]}]]
        }
        puts $fh [join $line ,]
    }
    close $fh
}

proc linearity::main {} {
    global root corners
    cd $root
    foreach tool {signoff iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            puts stderr "linearity.tcl: $tool is not on the path"
            exit 1
        }
    }
    foreach source {phoquad.sv tb_sweep.sv} {
        if {![file readable [file join $root model $source]]} {
            puts stderr "linearity.tcl: model/$source is missing"
            exit 1
        }
    }

    # corners one after another: the model bench runs two ngspice at once
    set results {}
    set failures {}
    foreach corner $corners {
        if {[catch {linearity::corner $corner} result]} {
            puts stderr "linearity.tcl: $corner: $result"
            lappend failures $corner $result
        } else {
            dict set results $corner $result
        }
    }

    file mkdir runs
    dict for {corner result} $results {
        linearity::write_map runs/linearity_map_$corner.csv $corner [dict get $result map]
    }
    linearity::write_record runs/linearity.md $results $failures
    puts "== runs/linearity.md"
    foreach corner $corners {
        if {![dict exists $results $corner]} { continue }
        set r [dict get $results $corner]
        puts [format "%-9s map worst %.4f %%FS (fitted K), %.4f %%FS (1/V); THD at 80 %%: X %s (plain %s), Y %s (plain %s) dBc" \
            $corner [dict get $r map_fit worst] [dict get $r map_unit worst] \
            [linearity::fmt_dbc [dict get $r thd x 8 linearized thd]] [linearity::fmt_dbc [dict get $r thd x 8 plain thd]] \
            [linearity::fmt_dbc [dict get $r thd y 8 linearized thd]] [linearity::fmt_dbc [dict get $r thd y 8 plain thd]]]
    }
    exit [expr {[llength $failures] != 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    linearity::main
}
