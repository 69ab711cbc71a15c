#!/usr/bin/env tclsh
# trim.tcl: finds the quad pairs' trim codes from DC points at 27 C, then runs X THD and the DC grid at them at 27, -40 and 85 C

namespace eval trim {
    variable step 32            ;# code of each knob's second point
    variable range 63           ;# largest magnitude of a code
    variable vy 0.5
    variable vx {-0.4 0 0.4}
    variable temperatures {27 -40 85}
    variable jobs 3             ;# ngspice runs side by side for the checks at the codes
}

proc trim::is_number {v} {
    expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}
}

# The search log's 18 points, in the deck's order: code 0..2, Vy +-0.5, Vx -0.4 0 0.4.
# Returns a dict {code vy} -> list of vout in the order of Vx.
proc trim::read_search {text} {
    variable vy
    variable vx
    set want {}
    foreach code {0 1 2} {
        foreach y [list $vy [expr {-$vy}]] {
            foreach x $vx { lappend want [list $code $y $x] }
        }
    }
    set got {}
    foreach line [split $text \n] {
        if {![regexp {^tpoint } $line]} { continue }
        if {![regexp {^tpoint code=(\d+) vy=(\S+) vx=(\S+) vout=(\S+)\s*$} $line -> code y x vo]} {
            error "search log: '$line' does not parse"
        }
        if {![is_number $vo]} { error "search log: '$line' holds no number" }
        lappend got [list $code $y $x $vo]
    }
    if {[llength $got] != [llength $want]} {
        error "search log: [llength $got] points, wanted [llength $want]"
    }
    set points {}
    foreach w $want g $got {
        lassign $w code y x
        lassign $g gcode gy gx vo
        if {$gcode != $code || abs($gy - $y) > 1e-9 || abs($gx - $x) > 1e-9} {
            error "search log: point ($gcode, $gy, $gx) where ($code, $y, $x) was expected"
        }
        dict lappend points [list $code [expr {double($y)}]] $vo
    }
    return $points
}

# Curvature in Vx at each Vy: [V(-a) + V(+a) - 2 V(0)] / 2, free of the X,
# load and Y offsets.  Returns {c(+vy) c(-vy)} for one code.
proc trim::curvature {points code} {
    variable vy
    set c {}
    foreach y [list $vy [expr {-$vy}]] {
        lassign [dict get $points [list $code [expr {double($y)}]]] low mid high
        lappend c [expr {($low + $high)/2.0 - $mid}]
    }
    return $c
}

# Codes that null both curvatures, from their values at the codes base,
# base + (step_a, 0) and base + (0, step_b); the trim is linear in the code.
# Returns the unrounded {code_a code_b}.
proc trim::newton {c0 ca cb base steps} {
    foreach v [concat $c0 $ca $cb] {
        if {![is_number $v]} { error "curvature '$v' is no number" }
    }
    lassign $c0 p0 n0
    lassign $base base_a base_b
    lassign $steps step_a step_b
    set gap [expr {([lindex $ca 0] - $p0)/$step_a}]
    set gan [expr {([lindex $ca 1] - $n0)/$step_a}]
    set gbp [expr {([lindex $cb 0] - $p0)/$step_b}]
    set gbn [expr {([lindex $cb 1] - $n0)/$step_b}]
    set det [expr {$gap*$gbn - $gbp*$gan}]
    set scale [expr {max(abs($gap*$gbn), abs($gbp*$gan))}]
    if {$scale == 0 || abs($det) < 1e-6*$scale} {
        error "the two knobs move the curvatures alike (determinant $det): no solution"
    }
    list [expr {$base_a + (-$p0*$gbn + $n0*$gbp)/$det}] [expr {$base_b + (-$n0*$gap + $p0*$gan)/$det}]
}

# Nearest codes, each clamped to the range: a tester sets the nearest code it
# has and lets the part fail on its THD, so a knob past the end is no error.
proc trim::round_codes {values} {
    variable range
    set codes {}
    foreach value $values {
        set code [expr {int(round($value))}]
        lappend codes [expr {max(-$range, min($range, $code))}]
    }
    return $codes
}

# One line for each knob whose unrounded code lies past the range
proc trim::clamp_notes {values} {
    variable range
    set notes {}
    foreach name {a b} value $values {
        if {abs(int(round($value))) > $range} {
            lappend notes [format "knob %s clamped: needs code %.1f, set to %d" $name $value \
                [expr {$value < 0 ? -$range : $range}]]
        }
    }
    return $notes
}

proc trim::solve {c0 ca cb {base {0 0}} {steps {}}} {
    variable step
    if {$steps eq ""} { set steps [list $step $step] }
    round_codes [newton $c0 $ca $cb $base $steps]
}

# The second pass measures about the first pass's codes, each knob stepped
# by 16 towards its own sign (away from the range's end), so the gains it
# uses are those of the sign that the codes have.
proc trim::probe {codes} {
    variable range
    set steps {}
    foreach code $codes {
        set delta [expr {$code < 0 ? -16 : 16}]
        if {abs($code + $delta) > $range} { set delta [expr {-$delta}] }
        lappend steps $delta
    }
    lassign $codes a b
    lassign $steps da db
    list [list $a $b] [list [expr {$a + $da}] $b] [list $a [expr {$b + $db}]] $steps
}

# The bit sources of the search deck for its three code slots (from 0,
# 16 us and 28 us), rising with the supply
proc trim::code_sources {slots} {
    set lines {}
    foreach knob {a b} index {0 1} {
        set levels {}
        foreach slot $slots { lappend levels [bits [lindex $slot $index]] }
        foreach k {6 5 4 3 2 1 0} position {0 1 2 3 4 5 6} {
            set v {}
            foreach level $levels { lappend v [expr {[lindex $level $position] ? "{vdd}" : "0"}] }
            lassign $v v0 v1 v2
            lappend lines "vt$knob$k t$knob$k 0 pwl(0 0 1u $v0 16u $v0 16.01u $v1 28u $v1 28.01u $v2)"
        }
    }
    return [join $lines \n]
}

# Bit levels of a signed code: bit 6 is the sign (high for a positive code),
# bits 5..0 the magnitude.
proc trim::bits {code} {
    set magnitude [expr {abs($code)}]
    set levels [list [expr {$code > 0}]]
    for {set k 5} {$k >= 0} {incr k -1} { lappend levels [expr {($magnitude >> $k) & 1}] }
    return $levels
}

# dc_grid's own figures (product error, K, X and Y offsets), and from its grid
# lines the even term in Vx at Vy = 0, the odd term in Vy at Vx = 0 and the
# output at the origin (mV).  Returns a dict.
proc trim::grid_figures {text} {
    set points {}
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(product_err_pct|k_per_v|x_offset_mv|y_offset_mv) = (\S+)\s*$} $line -> name value]} {
            if {![is_number $value] || [dict exists $figures $name]} { error "grid log: '$line' is not one number" }
            dict set figures $name $value
            continue
        }
        if {![regexp {^grid } $line]} { continue }
        if {![regexp {^grid vx=(\S+) vy=(\S+) vout=(\S+)} $line -> x y vo] || ![is_number $vo]} {
            error "grid log: '$line' does not parse"
        }
        dict set points [list [expr {double($x)}] [expr {double($y)}]] $vo
    }
    foreach name {product_err_pct k_per_v x_offset_mv y_offset_mv} {
        if {![dict exists $figures $name]} { error "grid log: no $name" }
    }
    if {[dict size $points] != 25} { error "grid log: [dict size $points] points, wanted 25" }
    set even [expr {([dict get $points {0.5 0.0}] + [dict get $points {-0.5 0.0}])/2
                    - [dict get $points {0.0 0.0}]}]
    set odd [expr {([dict get $points {0.0 0.5}] - [dict get $points {0.0 -0.5}])/2}]
    dict set figures even_mv [expr {1e3*$even}]
    dict set figures odd_mv [expr {1e3*$odd}]
    dict set figures out_offset_mv [expr {1e3*[dict get $points {0.0 0.0}]}]
    return $figures
}

proc trim::read_file {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc trim::fail {message} {
    puts stderr "trim.tcl: $message"
    exit 1
}

# A locked bench's deck as a trimmed one: the run folder's header and
# multiplier, the trim codes on the multiplier's trim ports, and a temperature.
proc trim::derive {root bench codes temperature} {
    set text [read_file [file join $root benches $bench.sp]]
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include header.spice" ".include cells.spice" ".temp $temperature"]
    set instance 0
    foreach line [lrange $lines 1 end] {
        if {$line eq ".include spice/phoquad.spice"} {
            lappend out ".include top.spice"
            continue
        }
        if {[regexp {^(xdut .* outp outn)( 0){14} phoquad$} $line -> head]} {
            lappend out "$head [join [nets] { }] phoquad"
            incr instance
            continue
        }
        lappend out $line
    }
    if {$instance != 1} { error "benches/$bench.sp: no single phoquad instance with its trim ports at 0" }
    foreach knob {a b} code $codes {
        foreach k {6 5 4 3 2 1 0} level [bits $code] {
            set value [expr {$level ? "{vdd}" : "0"}]
            lappend out "vt$knob$k t$knob$k 0 pwl(0 0 1u $value)"
        }
    }
    return [join $out \n]
}

proc trim::nets {} {
    set nets {}
    foreach knob {a b} { foreach k {6 5 4 3 2 1 0} { lappend nets t$knob$k } }
    return $nets
}

# ngspice in batch mode goes on into .control after a transient that it
# stopped, and prints figures of the part that ran: such a log is a failure.
proc trim::check_log {log} {
    set text [read_file $log]
    foreach pattern {{Timestep too small[^\n]*} {simulation\(s\) aborted}} {
        if {[regexp $pattern $text line]} {
            error "ngspice stopped the transient in $log: $line"
        }
    }
}

proc trim::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "ngspice on $deck failed (see $log): [string range $message 0 200]"
    }
    check_log $log
}

# Several decks, at most $jobs at once; a deck that fails is an error once all
# have ended.  Each run writes its own log.
proc trim::ngspice_all {decks} {
    variable jobs
    set running {}
    set failed {}
    foreach deck $decks {
        if {[llength $running] >= $jobs} {
            lassign [lindex $running 0] channel done
            set running [lrange $running 1 end]
            if {[catch {close $channel}]} { lappend failed $done }
        }
        set log [file rootname $deck].log
        lappend running [list [open [list | ngspice -b $deck >& $log] w] $deck]
    }
    foreach entry $running {
        lassign $entry channel done
        if {[catch {close $channel}]} { lappend failed $done }
    }
    if {[llength $failed]} {
        error "ngspice failed on [join $failed {, }] (see their logs)"
    }
}

# The trimmed samples start from all nodes at 0 V at three temperatures, and at
# ngspice's default trtol (7) the -40 C grid of one sample stopped in the supply
# ramp (timestep too small); trtol 1 ran it.  So a deck whose run ngspice
# stopped runs once more with trtol 1, its first log kept as NAME.stopped.log;
# a second stop fails.
proc trim::ngspice_retry {decks} {
    ngspice_all $decks
    set again {}
    foreach deck $decks {
        set log [file rootname $deck].log
        if {[catch {check_log $log}]} {
            file rename -force $log [file rootname $deck].stopped.log
            set text [read_file $deck]
            if {[regsub -line {^tran } $text "option trtol=1\ntran " text] != 1} {
                error "$deck: no single tran line"
            }
            set fh [open $deck w]
            puts -nonewline $fh $text
            close $fh
            puts "[file tail $deck]: ngspice stopped the transient; run again with trtol 1"
            lappend again $deck
        }
    }
    if {[llength $again]} { ngspice_all $again }
    foreach deck $decks { check_log [file rootname $deck].log }
}

# The multiplier's levels for the run folder: spice/phoquad.spice with the
# X transconductor inline and the core left to the run's netlist.
proc trim::top {root} {
    set out {}
    foreach line [split [read_file [file join $root spice phoquad.spice]] \n] {
        if {$line eq ".include spice/xgm.spice"} {
            lappend out [read_file [file join $root spice xgm.spice]]
        } elseif {$line ne ".include spice/core.spice"} {
            lappend out $line
        }
    }
    return [join $out \n]
}

proc trim::main {} {
    global env
    variable temperatures
    variable step
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root tools thd.tcl]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
        if {$name ne "SIGNOFF_DIR" && ![file readable $env($name)]} { fail "cannot read $env($name)" }
    }

    # run folder
    cd $env(SIGNOFF_DIR)
    foreach {name fixed} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        if {[file normalize $env($name)] ne [file normalize $fixed]} { file copy -force $env($name) $fixed }
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open .spiceinit w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} { puts $fh "osdi [file join $osdi $model.osdi]" }
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh
    set fh [open top.spice w]
    puts $fh [top $root]
    close $fh

    # search at 27 C: a first pass about code 0, a second about its codes
    if {[catch {
        set slots {{0 0} {32 0} {0 32}}
        set steps [list $step $step]
        foreach pass {1 2} {
            set fh [open codes.spice w]
            puts $fh [code_sources $slots]
            close $fh
            file copy -force codes.spice codes$pass.spice
            ngspice [file join $root benches trim search.sp] search$pass.log
            set points [read_search [read_file search$pass.log]]
            set c($pass) [curvature $points 0]
            set values [newton $c($pass) [curvature $points 1] [curvature $points 2] [lindex $slots 0] $steps]
            set found($pass) [round_codes $values]
            set notes($pass) [clamp_notes $values]
            lassign [probe $found($pass)] s0 s1 s2 steps
            set slots [list $s0 $s1 $s2]
        }
    } message]} { fail $message }
    set codes $found(2)
    lassign $codes code_a code_b
    foreach pass {1 2} what {untrimmed "at the first pass's codes"} {
        puts [format "curvature %s: %.3f mV at Vy = +0.5 V, %.3f mV at Vy = -0.5 V" $what \
            [expr {1e3*[lindex $c($pass) 0]}] [expr {1e3*[lindex $c($pass) 1]}]]
    }
    foreach pass {1 2} {
        foreach note $notes($pass) { puts "pass $pass: $note" }
    }
    puts "first pass: code_a [lindex $found(1) 0], code_b [lindex $found(1) 1]"
    puts "code_a = $code_a"
    puts "code_b = $code_b"

    # x_thd's stimulus and the DC grid at each temperature, side by side
    if {[catch {
        set decks {}
        foreach temperature $temperatures {
            set name [string map {- m} $temperature]
            foreach bench {x_thd dc_grid} prefix {thd grid} {
                set fh [open ${prefix}_$name.sp w]
                puts $fh [derive $root $bench $codes $temperature]
                close $fh
                lappend decks ${prefix}_$name.sp
            }
        }
        ngspice_retry $decks
        foreach temperature $temperatures {
            set name [string map {- m} $temperature]
            set thd($name) [dict get [::thd::read thd_$name.log] thd_dbc]
            set grid($name) [grid_figures [read_file grid_$name.log]]
        }
    } message]} { fail $message }

    # what the pair trim leaves at 27 C, and the offsets that it does not reach
    foreach {label name} {residual_even_mv even_mv residual_odd_mv odd_mv x_offset_mv x_offset_mv
                          y_offset_mv y_offset_mv out_offset_mv out_offset_mv k_per_v k_per_v} {
        puts [format "%s = %.5g" $label [dict get $grid(27) $name]]
    }
    foreach temperature $temperatures {
        set name [string map {- m} $temperature]
        puts [format "thd_dbc_%s = %.3f" $name $thd($name)]
    }
    foreach temperature $temperatures {
        set name [string map {- m} $temperature]
        puts [format "product_err_pct_%s = %.4f" $name [dict get $grid($name) product_err_pct]]
    }
}

# Run as a script; a test may `source` this file and call the procedures.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main
}
