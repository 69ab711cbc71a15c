# Tests of scripts/linearity.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts linearity.tcl]
file mkdir [file join $root build linearity_test]
configure -tmpdir [file join $root build linearity_test]

# One period of a sine at amplitude 1 with the given harmonics {k amplitude ...}
proc tones {harmonics {count 256}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {sin(2.0*$pi*$n/$count)}]
        foreach {k a} $harmonics { set v [expr {$v + $a*sin(2.0*$pi*$k*$n/$count + 0.3*$k)}] }
        lappend samples $v
    }
    return $samples
}

proc rounded {result} {
    dict map {name value} $result { format %.2f $value }
}

test third-one-percent {a sine with a 1 % third harmonic gives -40 dBc} -body {
    set result [linearity::distortion [tones {3 0.01}]]
    list [format %.2f [dict get $result thd]] [format %.2f [dict get $result hd3]] \
        [expr {[dict get $result hd2] < -200}]
} -result {-40.00 -40.00 1}

test two-harmonics {1 % of H2 and 1 % of H3 add in power} -body {
    rounded [linearity::distortion [tones {2 0.01 3 0.01}]]
} -result {thd -36.99 hd2 -40.00 hd3 -40.00}

test ninth-counted {the ninth harmonic is in THD, the tenth is not} -body {
    set ninth [linearity::distortion [tones {9 0.001}]]
    set tenth [linearity::distortion [tones {10 0.001}]]
    list [format %.2f [dict get $ninth thd]] [expr {[dict get $tenth thd] < -200}]
} -result {-60.00 1}

test offset-ignored {a DC offset changes nothing} -body {
    rounded [linearity::distortion [lmap v [tones {3 0.01}] {expr {$v + 0.3}}]]
} -result [rounded [linearity::distortion [tones {3 0.01}]]]

test no-samples {a missing input fails} -body {
    linearity::distortion {}
} -returnCodes error -result {no samples}

test too-few-samples {too few samples for harmonic 9 fail} -body {
    linearity::distortion [tones {} 16]
} -returnCodes error -result {16 samples can't resolve harmonic 9}

test garbled-sample {a sample that is no number fails} -body {
    linearity::distortion [lreplace [tones {}] 5 5 nan]
} -returnCodes error -result {sample 'nan' is no number}

test no-fundamental {a flat input has no fundamental} -body {
    linearity::distortion [lrepeat 256 0.1]
} -returnCodes error -result {no fundamental}

# model run logs
proc write_log {name text} {
    makeFile $text $name
}

test parameters-read {the figures of a model run are read} -body {
    set path [write_log good.log "worst point: Vx -0.5 V, Vy -0.25 V\nk_per_v = 0.990577\nq3 = 0.00899962\n"]
    figures::read $path {k_per_v q3}
} -result {k_per_v 0.990577 q3 0.00899962}

test parameters-missing-log {a missing run log fails} -body {
    figures::read [file join [temporaryDirectory] absent.log] {k_per_v}
} -returnCodes error -match glob -result {cannot read *absent.log}

test parameters-missing-figure {a missing figure fails} -body {
    figures::read [write_log short.log "k_per_v = 0.99\n"] {k_per_v q3}
} -returnCodes error -match glob -result {*no figure q3}

test parameters-garbled {a figure that is no number fails} -body {
    figures::read [write_log nan.log "k_per_v = nan\nq3 = 0.01\n"] {k_per_v q3}
} -returnCodes error -match glob -result {*'k_per_v = nan' holds no number}

test sweep-garbled {an unknown line in the model output fails} -body {
    linearity::read_sweep [write_log sweep.txt "map -0.5000 -0.5000 0.2477\nVCD warning\n"]
} -returnCodes error -match glob -result {*unknown line 'VCD warning'}

test sweep-short {a model output cut short fails} -body {
    linearity::read_sweep [write_log cut.txt "map -0.5000 -0.5000 0.2477\n"]
} -returnCodes error -match glob -result {*1 map lines, wanted 1681}

test map-matrix {the map's matrix puts Vx down the lines and Vy across, in mV} -body {
    set map {}
    for {set i 0} {$i <= 40} {incr i} {
        for {set j 0} {$j <= 40} {incr j} {
            set vx [expr {-0.5 + 0.025*$i}]
            set vy [expr {-0.5 + 0.025*$j}]
            lappend map [list $vx $vy [expr {$vx*$vy + 0.001*$i}]]
        }
    }
    set path [file join [configure -tmpdir] map.csv]
    linearity::write_map $path tt $map
    set fh [open $path]; set lines [split [string trim [read $fh]] \n]; close $fh
    # line 3 is the header; Vx = -0.45 V (i = 2) at Vy = 0.5 V (j = 40): -225 + 2 mV
    set header [split [lindex $lines 2] ,]
    set row [split [lindex $lines 5] ,]
    list [llength $lines] [lindex $header 0] [lindex $header end] [lindex $row 0] [lindex $row end]
} -cleanup {file delete $path} -result {44 vx_v/vy_v 0.500 -0.450 -223.000}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
