# trim.test: known-answer tests of the trim search's solver (tools/trim.tcl)
package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool  [file join $root tools trim.tcl]
source $tool

proc codes {case {base {0 0}} {steps {}}} {
    set points [trim::read_search [trim::read_file [file join $::cases $case.log]]]
    trim::solve [trim::curvature $points 0] [trim::curvature $points 1] [trim::curvature $points 2] \
        $base $steps
}

# known answers
test equal-knobs {a made-up linear trim with equal knobs returns its codes} -body {
    codes trim_equal
} -result {17 -23}

test unequal-ab {unequal knob gains, the larger on pair A} -body {
    codes trim_unequal_ab
} -result {17 -23}

test unequal-ba {unequal knob gains, the larger on pair B, codes swapped} -body {
    codes trim_unequal_ba
} -result {-23 17}

test rounding {codes of 12.4 and -40.6 round to the nearest step} -body {
    codes trim_rounding
} -result {12 -41}

test sign-gain {a knob weaker at negative codes: the second pass, about the first's codes, finds the answer} -body {
    set first [codes trim_sign_gain_1]
    lassign [trim::probe $first] s0 s1 s2 steps
    list $first [list $s0 $s1 $s2] [codes trim_sign_gain_2 $s0 $steps]
} -result {{-36 17} {{-36 17} {-52 17} {-36 33}} {-40 17}}

test probe-range {near the range's end the second pass steps back} -body {
    trim::probe {55 -60}
} -result {{55 -60} {39 -60} {55 -44} {-16 16}}

test code-sources {bit sources of three slots: sign, then magnitude, each from its slot's time} -body {
    set lines [split [trim::code_sources {{0 0} {-5 0} {0 37}}] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 4] [lindex $lines 7] [lindex $lines 8]
} -result {14 {vta6 ta6 0 pwl(0 0 1u 0 16u 0 16.01u 0 28u 0 28.01u 0)} {vta2 ta2 0 pwl(0 0 1u 0 16u 0 16.01u {vdd} 28u {vdd} 28.01u 0)} {vtb6 tb6 0 pwl(0 0 1u 0 16u 0 16.01u 0 28u 0 28.01u {vdd})} {vtb5 tb5 0 pwl(0 0 1u 0 16u 0 16.01u 0 28u 0 28.01u {vdd})}}

test bits {sign and magnitude levels, bit 6 first} -body {
    list [trim::bits 0] [trim::bits -5] [trim::bits 37] [trim::bits 63] [trim::bits -63]
} -result {{0 0 0 0 0 0 0} {0 0 0 0 1 0 1} {1 1 0 0 1 0 1} {1 1 1 1 1 1 1} {0 1 1 1 1 1 1}}

test grid-figures {a made-up trimmed grid gives its figures, terms and output offset} -body {
    set f [trim::grid_figures [trim::read_file [file join $::cases trim_grid.log]]]
    list [dict get $f k_per_v] [dict get $f x_offset_mv] [dict get $f y_offset_mv] \
        [format %.4f [dict get $f even_mv]] [format %.4f [dict get $f odd_mv]] \
        [format %.4f [dict get $f out_offset_mv]]
} -result {0.98 2.0 -1.0 -0.5000 0.9800 2.0000}

# clamps and failures
test past-range {a code past +-63 is clamped to the range's end, and the clamp is named} -body {
    set points [trim::read_search [trim::read_file [file join $::cases trim_past_range.log]]]
    set values [trim::newton [trim::curvature $points 0] [trim::curvature $points 1] \
        [trim::curvature $points 2] {0 0} {32 32}]
    list [trim::round_codes $values] [trim::clamp_notes $values]
} -result {{63 5} {{knob a clamped: needs code 70.0, set to 63}}}

test past-range-negative {a negative code past the range clamps to -63; a code within it is left} -body {
    list [trim::round_codes {-80.2 62.6}] [trim::clamp_notes {-80.2 62.6}]
} -result {{-63 63} {{knob a clamped: needs code -80.2, set to -63}}}

test missing-point {a log with 17 points fails} -body {
    codes trim_missing
} -returnCodes error -result {search log: 17 points, wanted 18}

test garbled-point {a point printed as nan fails} -body {
    codes trim_garbled
} -returnCodes error -match glob -result {search log: * holds no number}

test order {points out of the deck's order fail} -body {
    codes trim_order
} -returnCodes error -match glob -result {search log: point (0, 0.5, 0) where (0, 0.5, -0.4) was expected}

test grid-no-k {a grid log without its K line fails} -body {
    trim::grid_figures [trim::read_file [file join $::cases trim_grid_short.log]]
} -returnCodes error -result {grid log: no k_per_v}

test aborted-log {a log of a transient that ngspice stopped fails, though it holds figures} -body {
    trim::check_log [file join $::cases trim_grid_aborted.log]
} -returnCodes error -match glob -result {ngspice stopped the transient in *trim_grid_aborted.log: Timestep too small; time = 1.52987e-07*}

test whole-log {a log of a whole run passes the check} -body {
    trim::check_log [file join $::cases trim_grid.log]
} -result {}

# a stand-in ngspice that stops the transient unless the deck sets trtol 1
proc stub_run {always} {
    set dir [makeDirectory retry]
    set deck [file join $dir grid_m40.sp]
    set fh [open $deck w]
    puts $fh "* deck\n.control\ntran 50n 54u 0 50n uic\n.endc\n.end"
    close $fh
    set saved $::env(PATH)
    set ::env(PATH) [file join $::cases stub]:$saved
    if {$always} { set ::env(STUB_ALWAYS_STOP) 1 }
    set code [catch {trim::ngspice_retry [list $deck]} message]
    set ::env(PATH) $saved
    unset -nocomplain ::env(STUB_ALWAYS_STOP)
    set result [list $code [file exists [file join $dir grid_m40.stopped.log]] \
        [string trim [trim::read_file [file join $dir grid_m40.log]]]]
    removeDirectory retry
    return $result
}

test retry-stopped {a deck whose run ngspice stopped runs once more with trtol 1, its figures from that run} -body {
    stub_run 0
} -result {0 1 {k_per_v = 1}}

test retry-stops-twice {a deck stopped again with trtol 1 fails} -body {
    lindex [stub_run 1] 0
} -result 1

test no-log {a missing log fails} -body {
    codes trim_nothing_here
} -returnCodes error -match glob -result {cannot read *}

test flat-knobs {knobs that move nothing leave no solution} -body {
    trim::solve {0.01 0.02} {0.01 0.02} {0.01 0.02}
} -returnCodes error -match glob -result {the two knobs move the curvatures alike*}

test no-env {the command fails outside a signoff run} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec [info nameofexecutable] $::tool 2>@1} out]
    array set ::env $saved
    list $code [string match {*SIGNOFF_DIR is not set*} $out]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
