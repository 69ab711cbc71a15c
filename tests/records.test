# Tests of the record and datasheet scripts
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach script {area overload plots limits datasheet} { source [file join $root scripts $script.tcl] }
file mkdir [file join $root build records_test]
configure -tmpdir [file join $root build records_test]

# area.tcl: device area of a netlist
test area-sums {each kind of device is summed, npns counted, wire loads skipped} -body {
    set sums [area::cell [file join $cases area_cell.spice]]
    list [format %.2f [dict get $sums mos]] [format %.2f [dict get $sums res]] \
        [format %.2f [dict get $sums cap]] [dict get $sums npn]
} -result {16.00 20.00 100.00 2}

test area-units {lengths in um, nm, mm and metres} -body {
    list [area::um 2u] [area::um 500n] [area::um 0.001m] [area::um 1e-6]
} -result {2 0.5 1.0 1.0}

test area-unknown-device {a device the script does not know fails} -body {
    area::cell [makeFile "XM1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1\n" lv.spice]
} -returnCodes error -match glob -result {*unknown device in 'XM1*}

test area-garbled-length {a length that is no number fails} -body {
    area::cell [makeFile "XR1 a b vss rppd w=wide l=1u m=1 b=0\n" bad.spice]
} -returnCodes error -result {'wide' is no length}

test area-missing {a missing netlist fails} -body {
    area::cell [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {cannot read *absent.spice}

# overload.tcl: the figures of a run log
test overload-figures {the asked figures are read, others ignored} -body {
    figures::read [makeFile "vfinal = 0.1 from=1\nrec_x_pos_ns = 30.34\nleft_x_pos_pct = 4.9E-06\nother = 2\n" ok.log] \
        {rec_x_pos_ns left_x_pos_pct}
} -result {rec_x_pos_ns 30.34 left_x_pos_pct 4.9E-06}

test overload-missing-figure {a figure the bench did not print fails} -body {
    figures::read [makeFile "rec_x_pos_ns = 30.34\n" short.log] {rec_x_pos_ns rec_y_pos_ns}
} -returnCodes error -match glob -result {*no figure rec_y_pos_ns}

test overload-twice {a figure printed twice fails} -body {
    figures::read [makeFile "rec_x_pos_ns = 30\nrec_x_pos_ns = 31\n" twice.log] {rec_x_pos_ns}
} -returnCodes error -match glob -result {*rec_x_pos_ns is printed twice}

test overload-nan {a figure that is no number fails} -body {
    figures::read [makeFile "rec_x_pos_ns = nan\n" nan.log] {rec_x_pos_ns}
} -returnCodes error -match glob -result {*'rec_x_pos_ns = nan' holds no number}

# plots.tcl: one period of resampled samples
proc samples {count step {skew 0}} {
    set text ""
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {7e-6 + $n*$step + ($n == 3 ? $skew : 0)}]
        append text [format "%.10e %.6f\n" $t [expr {sin(6.283185307179586*$n/$count)}]]
    }
    return $text
}

test plots-period {the closing point is dropped, the rest kept in order} -body {
    set got [plots::period [makeFile [samples 20 1e-9] p.txt] 20e-9]
    list [llength $got] [format %.3f [lindex $got 5]]
} -result {20 1.000}

test plots-off-grid {a sample off the uniform grid fails} -body {
    plots::period [makeFile [samples 20 1e-9 0.3e-9] skew.txt] 20e-9
} -returnCodes error -match glob -result {*point 3 at * is off the uniform grid*}

test plots-wrong-span {samples that span another period fail} -body {
    plots::period [makeFile [samples 20 1e-9] span.txt] 40e-9
} -returnCodes error -match glob -result {*point 1 at * is off the uniform grid*}

test plots-garbled {a row that is no number fails} -body {
    plots::read_columns [makeFile "1 2\n3 x\n" garbled.txt] 2
} -returnCodes error -match glob -result {*'3 x' holds no number}

test plots-columns {a row with the wrong count of columns fails} -body {
    plots::read_columns [makeFile "1 2 3\n" cols.txt] 2
} -returnCodes error -match glob -result {*'1 2 3' has no 2 columns}

# limits.tcl and datasheet.tcl: the electrical table from a run's values.csv
test limits-rows {rows keep their keys, corners become a list} -body {
    set rows [limits::rows [file join $cases ds_limits.toml]]
    list [dict keys $rows] [dict get $rows gain bench] [dict get $rows power corners] \
        [limits::words [dict get $rows gain]] [limits::words [dict get $rows power]]
} -result {{gain ft power} ac tt {at least 40} {at most 18}}

test datasheet-electrical {min, typ and max over corners; samples give their mean} -body {
    datasheet::electrical [file join $cases ds_run] [file join $cases ds_limits.toml]
} -result {| Row | Parameter | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|---|
| gain | Gain \| at idle | at least 40 | 42.5 | 50 | 55.25 | dB | extracted core |
| ft | Feedthrough (Min and Max over 3 mismatch samples at tt, Typ their mean) | at least 36 | 40 | 45 | 50 | dB | extracted core |
| power | Power (tt only) | at most 18 | 14.4 | 14.4 | 14.4 | mW | extracted core |
}

proc run_with {lines} {
    set dir [file join [temporaryDirectory] run_[incr ::runs]]
    file mkdir $dir/spec
    set fh [open $dir/spec/values.csv w]
    puts $fh "row,where,value,unit,netlist"
    puts -nonewline $fh $lines
    close $fh
    return $dir
}

test datasheet-missing-corner {a row short of a corner fails} -body {
    datasheet::electrical [run_with "gain,tt,50,dB,s\nft,tt sample 1,40,dB,s\npower,tt,1,mW,s\n"] [file join $cases ds_limits.toml]
} -returnCodes error -match glob -result {*row gain has 1 corners, not 5}

test datasheet-record-date {a record's date is read across its line break} -body {
    datasheet::record_date [makeFile "# A record\n\nGenerated by scripts/x.tcl (`make x`)\non 2026-12-24. More text on 2027-01-01." rec.md]
} -result 2026-12-24

test datasheet-record-undated {a record with no date fails} -body {
    datasheet::record_date [makeFile "# A record\n\nGenerated by scripts/x.tcl.\n" undated.md]
} -returnCodes error -match glob -result {*no 'Generated by ... on DATE' line}

test datasheet-span {a range, or its bound where every figure is below 0.001 in size} -body {
    list [datasheet::span {2.6e-11 -7.4e-10} mV] [datasheet::span {-1.5 0.25} mV] [datasheet::span {0.25 -1.5} mV]
} -result {{below 0.001 mV in size at every corner} {-1.500 to 0.250 mV} {-1.500 to 0.250 mV}}

proc two_each {first second} {
    set lines ""
    foreach corner {tt slow_cold slow_hot fast_cold fast_hot} {
        append lines "gain,$corner,$first,dB,s\ngain,$corner,$second,dB,s\n"
    }
    append lines "ft,tt sample 1,40,dB,s\npower,tt,1,mW,s\n"
    return $lines
}

test datasheet-two-values {two values a corner: Typ is the one nearest the lower limit, in either order} -body {
    set a [lindex [split [datasheet::electrical [run_with [two_each 60 45]] [file join $cases ds_limits.toml]] \n] 2]
    set b [lindex [split [datasheet::electrical [run_with [two_each 45 60]] [file join $cases ds_limits.toml]] \n] 2]
    list [expr {$a eq $b}] $a
} -result {1 {| gain | Gain \| at idle (every value its bench prints; Typ the worst at tt) | at least 40 | 45 | 45 | 60 | dB | extracted core |}}

test datasheet-missing-row {a row with no figure fails} -body {
    datasheet::electrical [run_with "power,tt,1,mW,s\n"] [file join $cases ds_limits.toml]
} -returnCodes error -match glob -result {*no figure of row gain}

test datasheet-garbled {a figure that is no number fails} -body {
    datasheet::values [run_with "gain,tt,nan,dB,s\n"]
} -returnCodes error -match glob -result {*gain at tt: 'nan' is no number}

test datasheet-unparsed {a line of another shape fails} -body {
    datasheet::values [run_with "gain,tt,50\n"]
} -returnCodes error -match glob -result {*unparsed line 'gain,tt,50'}

# results_table.tcl: a row judged at one input state carries its words
proc results_with {status} {
    cd $::root
    set dir [run_with "dynamic_range,tt,69,dB,s\n"]
    set fh [open $dir/spec/table.md w]
    puts $fh "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    puts $fh "|---|---|---|---|---|---|---|---|"
    puts $fh "| Output dynamic range over 20 MHz, noise integrated from .noise (stretch) | at least 62 | 68 | dB | slow_hot | 68 | 70 | $status |"
    close $fh
    return $dir
}

test results-qualified {the status names the input state} -body {
    set dir [results_with "met (stretch) on the schematic"]
    lindex [split [exec tclsh [file join $root scripts results_table.tcl] $dir] \n] 2
} -result {| dynamic_range | at least 62 dB | 69 dB | 68 dB (slow_hot) | met at Vy = 0 (stretch); missed with Vy at full scale and Vx at 0 | schematic |}

test results-qualified-stale {another status leaves the words unfit and fails} -body {
    set dir [results_with "not met (stretch) on the schematic"]
    exec tclsh [file join $root scripts results_table.tcl] $dir
} -returnCodes error -match glob -result {*dynamic_range is 'not met (stretch)'*no longer fit*}

foreach dir [glob -nocomplain -directory [temporaryDirectory] run_*] { file delete -force $dir }
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
