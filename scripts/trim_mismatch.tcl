#!/usr/bin/env tclsh
# trim_mismatch.tcl: the trim bench on signoff's 24 fixed-seed samples at tt, and
# the untrimmed x_thd and dc_grid on the same samples at 27, -40 and 85 C;
# writes runs/trim_mismatch.md.  With the argument "record", only the record.
source [file join [file dirname [file normalize [info script]]] figures.tcl]

set samples 24
# the trim bench runs up to three ngspice runs of its own a sample
set jobs 3
set jobs_before 7
set temperatures {27 -40 85}
set trimmed build/signoff/trim_mismatch
set untrimmed build/signoff/trim_mismatch_before
set commands [list \
    [list signoff sim signoff/phoquad.toml trim --corner tt --samples $samples -j $jobs --out $trimmed] \
    [list signoff sim signoff/phoquad.toml x_thd dc_grid --corner tt --samples $samples -j $jobs_before \
        --at temp=[join $temperatures ,] --out $untrimmed]]

set record_only [expr {[lindex $argv 0] eq "record"}]
foreach command $commands {
    if {$record_only} { break }
    puts [join $command]
    # a sample that fails is written into the record as a miss below
    if {[catch {exec {*}$command >@stdout 2>@stderr} message]} {
        puts stderr "trim_mismatch.tcl: [lindex $command 2] ended with an error: $message"
    }
}

# the untrimmed sample folder at a temperature, as signoff names it
proc before {bench n temperature} {
    set folder [format %s/spec/%s/tt_temp_%.1f_sample_%d $::untrimmed $bench $temperature $n]
    if {![file isdirectory $folder]} { error "no folder $folder" }
    return $folder
}

set rows {}
set worst {}
foreach column {thd_before thd_after product_before product_after} {
    foreach temperature $temperatures { dict set worst $column $temperature -1e9 }
}
set misses 0
set failed {}
set leftover {}
# the offsets that the pair trim leaves, over every sample, for sizing the next trim
set offsets {x_offset_mv {} y_offset_mv {} out_offset_mv {}}
for {set n 1} {$n <= $samples} {incr n} {
    set log $trimmed/spec/trim/tt_sample_$n/command.log
    set names {code_a code_b residual_even_mv residual_odd_mv x_offset_mv y_offset_mv out_offset_mv k_per_v}
    foreach temperature $temperatures {
        set t [string map {- m} $temperature]
        lappend names thd_dbc_$t product_err_pct_$t
    }
    if {[catch {figures::read $log $names} after]} {
        # no figures: the search itself failed; its last line says why
        set reason "no figures"
        if {[file readable $log]} {
            set fh [open $log]
            set lines [split [string trim [read $fh]] \n]
            close $fh
            set reason [lindex $lines end]
        }
        lappend failed "sample $n: [string map {| /} $reason]"
        incr misses
        continue
    }

    set row [list $n [dict get $after code_a] [dict get $after code_b]]
    set miss 0
    foreach temperature $temperatures {
        set t [string map {- m} $temperature]
        set thd [dict get [figures::read [before x_thd $n $temperature]/post.log thd_dbc] thd_dbc]
        set product [dict get [figures::read [before dc_grid $n $temperature]/run.log product_err_pct] product_err_pct]
        set thd_after [dict get $after thd_dbc_$t]
        set product_after [dict get $after product_err_pct_$t]
        lappend row [format "%.1f" $thd] [format "%.1f" $thd_after] [format "%.2f" $product] [format "%.2f" $product_after]
        foreach column {thd_before thd_after product_before product_after} value [list $thd $thd_after $product $product_after] {
            if {$value > [dict get $worst $column $temperature]} { dict set worst $column $temperature $value }
        }
        if {$thd_after > -45} { set miss 1 }
        if {$temperature == 27 && $product_after > 3} { set miss 1 }
        if {$temperature != 27 && $product_after > 10} { set miss 1 }
    }
    incr misses $miss
    lappend rows $row
    foreach name [dict keys $offsets] { dict lappend offsets $name [list $n [dict get $after $name]] }

    # what the pair trim can't reach, for a sample over 3 %FS at 27 C: each
    # term as a share of full scale (0.25 V) at the grid's corner, Vx = Vy = 0.5 V
    if {[dict get $after product_err_pct_27] > 3} {
        set k [dict get $after k_per_v]
        lappend leftover [list $n [format %.2f [dict get $after product_err_pct_27]] \
            [format "%.2f (%.2f mV)" [expr {abs(0.2*$k*[dict get $after x_offset_mv])}] [dict get $after x_offset_mv]] \
            [format "%.2f (%.2f mV)" [expr {abs(0.2*$k*[dict get $after y_offset_mv])}] [dict get $after y_offset_mv]] \
            [format "%.2f (%.2f mV)" [expr {abs(0.4*[dict get $after out_offset_mv])}] [dict get $after out_offset_mv]] \
            [format "%.2f (K = %.4f)" [expr {abs(100*($k - 1))}] $k] \
            [format "%.2f (%.2f mV)" [expr {abs(0.4*[dict get $after residual_even_mv])}] [dict get $after residual_even_mv]]]
    }
}

# record
set fh [open runs/trim_mismatch.md w]
puts $fh "# Trimmed mismatch run at tt\n"
# the commit the record was made on, and any uncommitted change to what it simulates
set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain --untracked-files=no -- xschem layout spice benches tools signoff model]
set at "commit $commit"
if {$changed ne ""} { append at " with uncommitted changes ([llength [split $changed \n]] files)" }
puts $fh "Generated by scripts/trim_mismatch.tcl (make trim-mismatch) on [clock format [clock seconds] -format %Y-%m-%d], at $at,"
puts $fh "on the core's extracted netlist (C only) and the other blocks' schematics, with signoff's own"
puts $fh "fixed-seed mismatch samples:\n"
puts $fh "```"
foreach command $commands { puts $fh [join $command] }
puts $fh "```\n"
puts $fh "The trim bench (tools/trim.tcl) finds each sample's codes at 27 C from DC points and then runs"
puts $fh "x_thd's stimulus and the DC grid at those codes at 27, -40 and 85 C. The untrimmed figures are"
puts $fh "the x_thd and dc_grid benches at the zero code on the same samples. Limits: x_thd at most"
puts $fh "-45 dBc at every temperature; the product error at most 3 %FS at 27 C and 10 %FS at -40 and 85 C.\n"
puts $fh "Samples that miss a limit after trim: $misses of $samples.\n"
if {[llength $failed]} {
    puts $fh "Samples whose trim bench gave no figures (counted as misses):\n"
    foreach line $failed { puts $fh "- $line" }
    puts $fh ""
}
puts $fh "## Worst sample\n"
puts $fh "| Figure | 27 C | -40 C | 85 C |"
puts $fh "|---|---|---|---|"
foreach column {thd_before thd_after product_before product_after} label {
    "x_thd before (dBc)" "x_thd after (dBc)" "product error before (%FS)" "product error after (%FS)"
} {
    set cells {}
    foreach temperature $temperatures { lappend cells [format %.2f [dict get $worst $column $temperature]] }
    puts $fh "| $label | [join $cells { | }] |"
}
if {[llength $rows]} {
    puts $fh "\n## Offsets after trim\n"
    puts $fh "Over the [llength $rows] samples with figures, at 27 C: the rms and the largest of each offset that the"
    puts $fh "pair trim does not reach (input-referred for X and Y, differential at the output).\n"
    puts $fh "| Offset | rms (mV) | Largest (mV) | Sample |"
    puts $fh "|---|---|---|---|"
    foreach name {x_offset_mv y_offset_mv out_offset_mv} label {X Y Output} {
        set sum 0.0
        set largest {0 0.0}
        foreach pair [dict get $offsets $name] {
            lassign $pair n value
            set sum [expr {$sum + $value*$value}]
            if {abs($value) > abs([lindex $largest 1])} { set largest $pair }
        }
        set rms [expr {sqrt($sum/[llength [dict get $offsets $name]])}]
        puts $fh [format "| %s | %.2f | %.2f | %d |" $label $rms [lindex $largest 1] [lindex $largest 0]]
    }
}
if {[llength $leftover]} {
    puts $fh "\n## What is left where the product error stays over 3 %FS\n"
    puts $fh "Each term of the trimmed DC grid at 27 C as a share of full scale at Vx = Vy = 0.5 V (%FS), with its"
    puts $fh "size: the X and Y offsets (input-referred), the output offset, K's distance from 1/V, and the even"
    puts $fh "term that the pair trim leaves. The pair trim reaches only the last.\n"
    puts $fh "| Sample | Product after | X offset | Y offset | Output offset | K | Even term |"
    puts $fh "|---|---|---|---|---|---|---|"
    foreach row $leftover { puts $fh "| [join $row { | }] |" }
}
puts $fh "\n## Every sample\n"
puts $fh "x_thd in dBc and the product error in %FS, before and after trim.\n"
set header "| Sample | Code A | Code B |"
set rule "|---|---|---|"
foreach temperature $temperatures {
    append header " THD $temperature C before | after | Product $temperature C before | after |"
    append rule "---|---|---|---|"
}
puts $fh $header
puts $fh $rule
foreach row $rows { puts $fh "| [join $row { | }] |" }
close $fh
puts "runs/trim_mismatch.md: $misses of $samples samples miss a limit after trim"
