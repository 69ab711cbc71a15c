#!/usr/bin/env tclsh
# plots.tcl: the datasheet's curves at tt (make plots)

set root [file dirname [file dirname [file normalize [info script]]]]
set config benches/datasheet/datasheet.toml
set benches {dc_family x_bw y_bw thd_x thd_plain thd_y}
set corner tt
set out build/signoff/plots
set data build/plots

# linearity.tcl's DFT, THD and number checks (its main runs only as a script)
source [file join $root scripts linearity.tcl]

namespace eval plots {}

proc plots::fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

# Rows of numbers of a wrdata file, each with the given number of columns.
proc plots::read_columns {file columns} {
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set rows {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} { error "$file: '$line' has no $columns columns" }
        foreach v $fields {
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "$file: '$line' holds no number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} { error "$file: [llength $rows] rows" }
    return $rows
}

# One period of uniform samples from a resampled (linearize) transient: the
# file's last point closes the period and is dropped.
proc plots::period {file period} {
    set rows [plots::read_columns $file 2]
    set count [expr {[llength $rows] - 1}]
    set t0 [lindex $rows 0 0]
    set step [expr {$period/$count}]
    set samples {}
    set n 0
    foreach row [lrange $rows 0 end-1] {
        lassign $row t v
        if {abs($t - $t0 - $n*$step) > 1e-3*$step} {
            error "$file: point $n at $t s is off the uniform grid of $step s from $t0 s"
        }
        lappend samples $v
        incr n
    }
    set last [lindex $rows end 0]
    if {abs($last - $t0 - $period) > 1e-3*$step} {
        error "$file: the samples span [expr {$last - $t0}] s, not one period of $period s"
    }
    return $samples
}

proc plots::main {} {
    global root config benches corner out data
    cd $root
    foreach tool {signoff gnuplot} {
        if {[auto_execok $tool] eq ""} { plots::fail "$tool is not on the path" }
    }
    set command [list signoff sim $config {*}$benches --corner $corner -j 3 --out $out]
    puts "== [join $command]"
    file mkdir build
    set code [catch {exec {*}$command >$out.log 2>@1} message]
    set fh [open $out.log r]
    set said [read $fh]
    close $fh
    puts -nonewline $said
    if {$code} { plots::fail "signoff sim exited with an error, see $out.log" }
    if {[regexp -line {^(\S+) \S+: ngspice: Error.*$} $said line]} { plots::fail "a run failed: $line" }

    file delete -force $data
    file mkdir $data
    set dir [file join $out spec]
    if {[catch {
        # DC family: Vx, Vout at Vy = -0.5 ... 0.5 V
        set fh [open $data/dc_family.dat w]
        foreach n {1 2 3 4 5} {
            set vy [expr {0.25*($n - 3)}]
            puts $fh "# Vy = $vy V: Vx (V), Vout (V)"
            foreach row [plots::read_columns $dir/dc_family/$corner/dc_family_$n 3] {
                puts $fh "[lindex $row 1] [lindex $row 2]"
            }
            puts $fh "\n"
        }
        close $fh

        # frequency responses: f (Hz), |Vout/Vin| (V/V)
        foreach port {x y} {
            set fh [open $data/${port}_bw.dat w]
            foreach row [plots::read_columns $dir/${port}_bw/$corner/${port}_bw.txt 2] {
                puts $fh [join $row " "]
            }
            close $fh
        }

        # THD against level: X with and without the predistortion at every
        # tenth of full scale, Y at every fifth (thd_y runs five levels)
        set fh [open $data/thd.dat w]
        puts $fh "# level (%FS), THD X, THD X plain quad (dBc)"
        for {set n 1} {$n <= 10} {incr n} {
            set row [expr {10*$n}]
            foreach bench {thd_x thd_plain} {
                set samples [plots::period $dir/$bench/$corner/${bench}_$n 1e-6]
                lappend row [format %.2f [dict get [linearity::distortion $samples 9] thd]]
            }
            puts $fh [join $row " "]
        }
        close $fh
        set fh [open $data/thd_y.dat w]
        puts $fh "# level (%FS), THD Y (dBc)"
        foreach n {2 4 6 8 10} {
            set samples [plots::period $dir/thd_y/$corner/thd_y_$n 1e-7]
            puts $fh "[expr {10*$n}] [format %.2f [dict get [linearity::distortion $samples 9] thd]]"
        }
        close $fh
    } message]} { plots::fail $message }

    foreach file {thd thd_y} {
        set fh [open $data/$file.dat r]
        puts -nonewline [read $fh]
        close $fh
    }
    if {[catch {exec gnuplot -e "data='$data'; out='doc'" scripts/plots.gp 2>@1} message]} {
        plots::fail "gnuplot: $message"
    }
    foreach png {dc_family frequency_response thd_level} {
        if {![file exists doc/$png.png] || [file mtime doc/$png.png] < [file mtime $data/thd.dat]} {
            plots::fail "gnuplot wrote no doc/$png.png"
        }
        puts "== doc/$png.png"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plots::main
}
