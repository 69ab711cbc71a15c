#!/usr/bin/env tclsh
# mismatch.tcl: signoff's fixed-seed mismatch run at tt of dc_grid, x_thd,
# y_thd and x_ft; writes runs/mismatch.md with each figure's worst, mean and
# sigma, and every sample that misses a row of the locked table.
set samples 24
set benches {dc_grid x_thd y_thd x_ft}
set figures {
    dc_grid {k_per_v product_err_pct x_offset_mv y_offset_mv vce_max_v}
    x_thd   {thd_dbc hd2_dbc hd3_dbc}
    y_thd   {thd_dbc hd2_dbc hd3_dbc}
    x_ft    {ft_db offset_mv}
}
set limits signoff/phoquad.limits.toml
set out build/signoff/mismatch
set command [list signoff sim signoff/phoquad.toml {*}$benches --corner tt --samples $samples -j 3 --out $out]
set rc 0

# rows of the locked table that hold at tt: figure -> {name min max}
proc read_rows {path} {
    set rows {}
    set current {}
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    lappend lines {[[end]]}
    foreach line $lines {
        if {[regexp {^\s*\[\[} $line]} {
            if {[dict exists $current figure] && ![dict exists $current stretch]} {
                dict lappend rows [dict get $current figure] $current
            }
            set current {}
            if {![regexp {^\s*\[\[spec\]\]} $line]} { set current {skip 1} }
            continue
        }
        if {[dict exists $current skip]} { continue }
        if {[regexp {^\s*(name|figure)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^\s*(min|max)\s*=\s*(\S+)} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
            dict set current stretch 1
        }
    }
    return $rows
}

# how far a value lies inside a row's limits (negative: missed)
proc margin {row value} {
    set m {}
    if {[dict exists $row min]} { lappend m [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend m [expr {[dict get $row max] - $value}] }
    return [tcl::mathfunc::min {*}$m]
}

proc limit_text {row} {
    set words {}
    if {[dict exists $row min]} { lappend words "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend words "at most [dict get $row max]" }
    return [join $words ", "]
}

# every "name = number" line of a sample's logs; the last one of a name counts
proc read_values {folder} {
    set values {}
    foreach file {run.log post.log} {
        if {![file exists $folder/$file]} { continue }
        set fh [open $folder/$file]
        foreach line [split [read $fh] \n] {
            if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        close $fh
    }
    return $values
}

proc first_error {folder} {
    if {![file exists $folder/run.log]} { return "no run log" }
    set fh [open $folder/run.log]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b} $line]} { return [string trim $line] }
    }
    return "no figure in the run log"
}

set rows [read_rows $limits]
if {![llength $rows]} {
    puts stderr "mismatch.tcl: no rows read from $limits"
    exit 1
}

puts "== [join $command]"
catch {exec {*}$command 2>@1} simout
foreach line [split $simout \n] {
    if {![regexp {^grid } $line]} { puts $line }
}

set stats {}
set misses {}
set failures {}
foreach bench $benches {
    for {set n 1} {$n <= $samples} {incr n} {
        set folder $out/spec/$bench/tt_sample_$n
        set values [read_values $folder]
        set missing [lmap name [dict get $figures $bench] {expr {[dict exists $values $name] ? [continue] : $name}}]
        if {[llength $missing]} {
            lappend failures "| $bench | $n | [join $missing {, }] | [string map {| /} [first_error $folder]] |"
            set rc 1
        }
        foreach name [dict get $figures $bench] {
            if {![dict exists $values $name]} { continue }
            set value [dict get $values $name]
            dict lappend stats "$bench.$name" [list $n $value]
            if {![dict exists $rows "$bench.$name"]} { continue }
            foreach row [dict get $rows "$bench.$name"] {
                if {[margin $row $value] < 0} {
                    lappend misses "| [dict get $row name] | $n | $bench.$name = $value | [limit_text $row] |"
                }
            }
        }
    }
}

set table {}
foreach bench $benches {
    foreach name [dict get $figures $bench] {
        set key "$bench.$name"
        if {![dict exists $stats $key]} {
            lappend table "| $key | failed in every sample | | | | |"
            continue
        }
        set pairs [dict get $stats $key]
        set numbers [lmap pair $pairs {lindex $pair 1}]
        set count [llength $numbers]
        set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
        set sumsq 0.0
        foreach x $numbers { set sumsq [expr {$sumsq + ($x - $mean) ** 2}] }
        set sigma [expr {$count > 1 ? sqrt($sumsq / ($count - 1)) : 0.0}]

        # worst: against the tightest row of the figure, else the largest magnitude
        if {[dict exists $rows $key]} {
            set worst {}
            foreach pair $pairs {
                set m [tcl::mathfunc::min {*}[lmap row [dict get $rows $key] {margin $row [lindex $pair 1]}]]
                if {$worst eq "" || $m < [lindex $worst 2]} { set worst [list {*}$pair $m] }
            }
            set rowtext [join [lmap row [dict get $rows $key] {format "%s (%s)" [dict get $row name] [limit_text $row]}] "; "]
        } else {
            set worst {}
            foreach pair $pairs {
                if {$worst eq "" || abs([lindex $pair 1]) > abs([lindex $worst 1])} { set worst $pair }
            }
            set rowtext "no row"
        }
        lappend table [format "| %s | %.6g (sample %d) | %.6g | %.4g | %d | %s |" $key \
            [lindex $worst 1] [lindex $worst 0] $mean $sigma $count $rowtext]
    }
}

set fh [open runs/mismatch.md w]
puts $fh "# Mismatch run at tt"
puts $fh ""
puts $fh "Generated by scripts/mismatch.tcl (make mismatch) on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1],"
puts $fh "on the core's extracted netlist (C only) and the other blocks' schematics, with signoff's own fixed-seed mismatch samples:"
puts $fh ""
puts $fh "```"
puts $fh [join $command]
puts $fh "```"
puts $fh ""
puts $fh "The offsets come from dc_grid. The Y-referred offset is the odd part of Vout over"
puts $fh "Vx = +-0.5 V at Vy = 0 divided by K times 0.5 V, and the X-referred offset is the same over"
puts $fh "Vy = +-0.5 V at Vx = 0. Sigma is the sample standard deviation. For a figure with a row, the"
puts $fh "worst sample is the one nearest to (or furthest past) the tightest limit that holds at tt."
puts $fh ""
puts $fh "## Figures"
puts $fh ""
puts $fh "| Figure | Worst | Mean | Sigma | Samples | Rows |"
puts $fh "|---|---|---|---|---|---|"
foreach line $table { puts $fh $line }
puts $fh ""
# one section: its table, or a sentence when it has no rows
proc section {fh title header rows empty} {
    puts $fh "## $title"
    puts $fh ""
    if {[llength $rows]} {
        puts $fh "| [join $header { | }] |"
        puts $fh "|[string repeat ---| [llength $header]]"
        foreach line $rows { puts $fh $line }
    } else {
        puts $fh $empty
    }
    puts $fh ""
}
section $fh "Samples that miss a row" {Row Sample Figure Limit} $misses \
    "Every sample meets every row that holds at tt."
section $fh "Failed samples" {Bench Sample {Missing figures} Reason} $failures \
    "Every sample ran and printed its figures."
close $fh

puts "== runs/mismatch.md"
foreach line [concat $table $misses $failures] { puts $line }
exit $rc
