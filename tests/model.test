# Tests of tools/fit.tcl and tools/model.tcl, the model bench (tcltest).
# Run: tclsh tests/model.test  (exits non-zero on any failure)
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools fit.tcl]

# True when every value is within tolerance of its wanted value.
proc close_to {values wanted tolerance} {
    foreach v $values w $wanted {
        if {abs($v - $w) > $tolerance} { return 0 }
    }
    return 1
}

proc cubic_points {coefficients powers} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {-0.5 + 0.1*$k}]
        lappend xs $x
        lappend ys [fit::value $coefficients $powers $x]
    }
    return [list $xs $ys]
}

# A tolerance of 1e-9 on coefficients of order 1e-3 to 1 tells a factor of 2
# or a sign apart.
test odd-cubic-known {an odd cubic with an offset is read back} -body {
    lassign [cubic_points {0.003 1.59 -0.21} {0 1 3}] xs ys
    close_to [fit::poly $xs $ys {0 1 3}] {0.003 1.59 -0.21} 1e-9
} -result 1

test full-cubic-known {a full cubic is read back} -body {
    lassign [cubic_points {-0.002 0.8 0.05 0.3} {0 1 2 3}] xs ys
    close_to [fit::poly $xs $ys {0 1 2 3}] {-0.002 0.8 0.05 0.3} 1e-9
} -result 1

test cubic-sign {a flipped cubic term is not read back as the original} -body {
    lassign [cubic_points {0.003 1.59 0.21} {0 1 3}] xs ys
    close_to [fit::poly $xs $ys {0 1 3}] {0.003 1.59 -0.21} 1e-3
} -result 0

test cubic-noise {a least-squares fit through scattered points} -body {
    lassign [cubic_points {0 1.0 -0.2} {0 1 3}] xs ys
    set scattered {}
    set k 0
    foreach y $ys {
        lappend scattered [expr {$y + (($k % 2) ? 1e-4 : -1e-4)}]
        incr k
    }
    close_to [fit::poly $xs $scattered {0 1 3}] {0 1.0 -0.2} 1e-3
} -result 1

test too-few-points {fewer points than coefficients fail} -body {
    fit::poly {0.1 0.2} {1 2} {0 1 3}
} -returnCodes error -match glob -result {fit: 2 points for 3 coefficients}

test garbled-fit-input {a value that is no number fails the fit} -body {
    fit::poly {0.1 0.2 0.3} {1 nan 3} {0 1}
} -returnCodes error -match glob -result {fit: 'nan' is no number}

test worst-first-order {the largest difference is picked} -body {
    lassign [fit::worst {0.10 0.20 0.30 -0.40} {0.11 0.26 0.27 -0.41}] index difference
    list $index [format %.6f $difference]
} -result {1 0.060000}

test worst-swapped {the same pick with the lists swapped} -body {
    lassign [fit::worst {0.11 0.26 0.27 -0.41} {0.10 0.20 0.30 -0.40}] index difference
    list $index [format %.6f $difference]
} -result {1 0.060000}

test worst-reversed {the same pick with the points reversed} -body {
    lassign [fit::worst {-0.40 0.30 0.20 0.10} {-0.41 0.27 0.26 0.11}] index difference
    list $index [format %.6f $difference]
} -result {2 0.060000}

test worst-unequal-lengths {lists of unequal length fail} -body {
    fit::worst {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {worst: lists of 2 and 1 values}

test read-grid {a whole grid is read} -body {
    set rows [fit::read_points [file join $cases model_grid.log] gpoint 3 25]
    list [llength $rows] [lindex $rows 24]
} -result {25 {0.5 0.5 0.25025}}

test read-missing {a missing file fails} -body {
    fit::read_points [file join $cases model_no_such.log] gpoint 3 25
} -returnCodes error -match glob -result {cannot read *}

test read-nan {a nan fails} -body {
    fit::read_points [file join $cases model_grid_nan.log] gpoint 3 25
} -returnCodes error -match glob -result {*'nan'*is no number}

test read-garbled {a garbled number fails} -body {
    fit::read_points [file join $cases model_grid_garbled.log] gpoint 3 25
} -returnCodes error -match glob -result {*'1.2.3'*is no number}

test read-short-line {a line with a missing value fails} -body {
    fit::read_points [file join $cases model_grid_short_line.log] gpoint 3 25
} -returnCodes error -match glob -result {*has 2 values, wanted 3}

test read-cut {a grid cut short fails} -body {
    fit::read_points [file join $cases model_grid_cut.log] gpoint 3 25
} -returnCodes error -match glob -result {*24 lines 'gpoint', wanted 25}

test read-stalled {a run that stopped early fails the stimulus check} -body {
    set rows [fit::read_points [file join $cases model_grid_stalled.log] gpoint 3 25]
    set wanted {}
    foreach vx {-0.5 -0.25 0 0.25 0.5} {
        foreach vy {-0.5 -0.25 0 0.25 0.5} { lappend wanted $vx }
    }
    fit::check_stimulus $rows 0 $wanted model_grid_stalled.log
} -returnCodes error -match glob -result {*stimulus -0.25 where 0 was due}

test command-without-run-folder {the command fails with no run folder and prints no figure} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec tclsh [file join $root tools model.tcl] 2>@1} out]
    array set ::env $saved
    list $code [regexp {err_pct_fs} $out]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
