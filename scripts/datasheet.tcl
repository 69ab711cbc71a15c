#!/usr/bin/env tclsh
# datasheet.tcl: doc/datasheet.md from doc/datasheet.in.md and one CI run (make datasheet)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts limits.tcl]
source [file join $root scripts area.tcl]
source [file join $root scripts figures.tcl]
set corners {tt slow_cold slow_hot fast_cold fast_hot}
set vdd {tt 3.3 slow_cold 3.0 slow_hot 3.0 fast_cold 3.6 fast_hot 3.6}
# the model bench compares the model with the transistors on the extracted core
set schematic_benches $figures::schematic_benches

namespace eval datasheet {}

proc datasheet::slurp {path} {
    if {[catch {open $path r} fh]} { error "cannot read $path" }
    set text [read $fh]
    close $fh
    return $text
}

proc datasheet::number {value where} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "$where: '$value' is no number" }
    return $value
}

# row -> list of {where value} from a run's spec/values.csv
proc datasheet::values {run} {
    set lines [split [string trim [datasheet::slurp $run/spec/values.csv]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$run/spec/values.csv: unknown header '[lindex $lines 0]'" }
    set values {}
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        if {[llength $f] != 5} { error "$run/spec/values.csv: unparsed line '$line'" }
        lassign $f row where value
        dict lappend values $row [list $where [datasheet::number $value "$run/spec/values.csv, $row at $where"]]
    }
    return $values
}

proc datasheet::fmt {value} {
    if {$value eq ""} { return "—" }
    return [format %.4g $value]
}

proc datasheet::source {bench} {
    global schematic_benches
    if {$bench eq "model"} { return "model against the extracted core" }
    if {$bench in $schematic_benches} { return "schematic" }
    return "extracted core"
}

proc datasheet::electrical {run limits_file} {
    global corners
    set values [datasheet::values $run]
    set rows [limits::rows $limits_file]
    set out "| Row | Parameter | Limit | Min | Typ | Max | Unit | Source |\n|---|---|---|---|---|---|---|---|\n"
    dict for {name row} $rows {
        if {![dict exists $values $name]} { error "$run/spec/values.csv: no figure of row $name" }
        set pairs [dict get $values $name]
        set sampled [expr {[dict exists $row samples]}]
        # a bench may print several values of a row at one corner (a loop's
        # phase margin at idle and at full scale): Min and Max take them all,
        # Typ the one nearest its limit at tt
        set typ ""
        set at_tt {}
        set figures {}
        set places {}
        set count 0
        foreach pair $pairs {
            lassign $pair where value
            if {$sampled} {
                if {![regexp {^tt sample \d+$} $where]} { continue }
            } elseif {$where ni $corners} {
                error "$run/spec/values.csv: row $name at '$where'"
            }
            if {$where eq "tt"} { lappend at_tt $value }
            if {$where ni $places} { lappend places $where }
            lappend figures $value
            incr count
        }
        if {[llength $at_tt]} {
            if {[dict exists $row min] && ![dict exists $row max]} {
                set typ [tcl::mathfunc::min {*}$at_tt]
            } elseif {[dict exists $row max] && ![dict exists $row min]} {
                set typ [tcl::mathfunc::max {*}$at_tt]
            } else {
                set typ [lindex $at_tt 0]
            }
        }
        if {!$count} { error "$run/spec/values.csv: no figure of row $name" }
        set least [tcl::mathfunc::min {*}$figures]
        set most [tcl::mathfunc::max {*}$figures]
        set about [dict get $row about]
        if {$sampled} {
            set mean [expr {[tcl::mathop::+ {*}$figures]/double($count)}]
            append about " (Min and Max over $count mismatch samples at tt, Typ their mean)"
            set typ $mean
        } elseif {[dict exists $row corners]} {
            append about " ([join [dict get $row corners] {, }] only)"
        } else {
            set want [llength $corners]
            if {[llength $places] != $want} { error "$run/spec/values.csv: row $name has [llength $places] corners, not $want" }
            if {$count > $want} { append about " (every value its bench prints; Typ the worst at tt)" }
        }
        set limit [limits::words $row]
        if {[dict exists $row stretch]} { append limit " (stretch)" }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        append out "| $name | [string map {| \\|} $about] | $limit | [datasheet::fmt $least] | [datasheet::fmt $typ] | [datasheet::fmt $most] | $unit | [datasheet::source [dict get $row bench]] |\n"
    }
    return $out
}

# The range of a few figures, or their bound where all are below 0.001 in size.
proc datasheet::span {values unit} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {max(abs($low), abs($high)) < 0.001} { return "below 0.001 $unit in size at every corner" }
    return [format "%.3f to %.3f %s" $low $high $unit]
}

proc datasheet::figure {log name} {
    return [dict get [figures::read $log [list $name]] $name]
}

# Output common mode (relative to vdd) and largest |Vout| over dc_grid's 25
# points, offsets, at each corner; supply current at tt.
proc datasheet::beyond {run} {
    global corners vdd
    set cm {}
    set peak 0.0
    set xos {}
    set yos {}
    foreach corner $corners {
        set log $run/spec/dc_grid/$corner/run.log
        set lines [regexp -all -inline -line {^grid vx=\S+ vy=\S+ vout=(\S+) vcm=(\S+)$} [datasheet::slurp $log]]
        if {[llength $lines] != 75} { error "$log: [expr {[llength $lines]/3}] grid points, not 25" }
        foreach {line vout vcm} $lines {
            lappend cm [expr {[datasheet::number $vcm $log] - [dict get $vdd $corner]}]
            set peak [expr {max($peak, abs([datasheet::number $vout $log]))}]
        }
        lappend xos [datasheet::figure $log x_offset_mv]
        lappend yos [datasheet::figure $log y_offset_mv]
    }
    set idd [datasheet::figure $run/spec/power/tt/run.log idd_ma]
    set dc "dc_grid at the five corners, extracted core"
    set out ""
    set low [tcl::mathfunc::min {*}$cm]
    set high [tcl::mathfunc::max {*}$cm]
    append out [format "| Output common mode, over the 5 × 5 full-scale grid | vdd %s %.3f to vdd %s %.3f V | %s |\n" \
        [expr {$low < 0 ? "−" : "+"}] [expr {abs($low)}] [expr {$high < 0 ? "−" : "+"}] [expr {abs($high)}] $dc]
    append out [format "| Largest differential output on the full-scale grid | %.4f V (%.4f V each side) | %s |\n" $peak [expr {$peak/2}] $dc]
    append out "| X-referred offset, systematic (no mismatch; under mismatch see above) | [datasheet::span $xos mV] | $dc |\n"
    append out "| Y-referred offset, systematic (no mismatch; under mismatch see above) | [datasheet::span $yos mV] | $dc |\n"
    append out [format "| Supply current at 3.3 V, tt | %.3f mA | power, extracted core |\n" $idd]
    return $out
}

# The first markdown table after a heading line in a record.
proc datasheet::record_table {file heading} {
    set lines [split [datasheet::slurp $file] \n]
    set at [lsearch -exact $lines $heading]
    if {$at < 0} { error "$file: no '$heading'" }
    set table {}
    foreach line [lrange $lines [expr {$at + 1}] end] {
        if {[string match "|*" $line]} { lappend table $line } elseif {[llength $table]} { break }
    }
    if {[llength $table] < 3} { error "$file: no table under '$heading'" }
    return [join $table \n]
}

# The record's "Generated by ... on DATE," line, for naming it.
proc datasheet::record_date {file} {
    if {![regexp {Generated by .*?\son (\d{4}-\d\d-\d\d)} [datasheet::slurp $file] -> date]} { error "$file: no 'Generated by ... on DATE' line" }
    return $date
}

# Overload: slowest recovery over the corners for X and for Y, from
# runs/overload.md; an event not recovered or a failed run fails here.
proc datasheet::overload {file} {
    set text [datasheet::slurp $file]
    if {[regexp {## Failed runs} $text] || [regexp {Not recovered} $text]} { error "$file records a failure" }
    set worst {x 0 y 0}
    set table [datasheet::record_table $file "## Recovery"]
    set n 0
    foreach line [lrange [split $table \n] 2 end] {
        set cells [lmap c [split [string trim $line |] |] {string trim $c}]
        if {[llength $cells] != 10} { error "$file: '$line'" }
        foreach {port col} {x 2 x 4 y 6 y 8} {
            set v [datasheet::number [lindex $cells $col] $file]
            dict set worst $port [expr {max([dict get $worst $port], $v)}]
        }
        incr n
    }
    if {$n != 5} { error "$file: $n corners, not 5" }
    return $worst
}

proc datasheet::area {core_run} {
    set report $core_run/report.json
    if {![regexp {"core\.area_um2"\s*:\s*([-0-9.eE+]+)} [datasheet::slurp $report] -> core_area]} {
        error "$report: no core.area_um2"
    }
    set totals [area::totals]
    set core_dev [dict get $totals core]
    set other_dev [dict get $totals other]
    set ratio [expr {$core_area/$core_dev}]
    set out ""
    append out [format "| Drawn core (predist, ygm, quad), extracted layout | %.0f µm² | core.area_um2 of \`signoff run signoff/core.toml\` |\n" $core_area]
    append out [format "| Device area of the schematic blocks (xota, xcmfb, xvi, ocmfb, biasamp, bias, trimref, both trimdac) | %.0f µm² | scripts/area.tcl, schematic |\n" $other_dev]
    append out [format "| Whole IP, drawn core plus the schematic blocks' device area (a floor) | %.0f µm² | estimate |\n" [expr {$core_area + $other_dev}]]
    append out [format "| Whole IP, the schematic blocks at the core's ratio of drawn to device area (%.1f) | %.0f µm² | estimate, high: the ratio carries the core's npns, which the device sum leaves out |\n" $ratio [expr {$core_area + $ratio*$other_dev}]]
    return "| Item | Area | Source |\n|---|---|---|\n$out"
}

proc datasheet::main {argv} {
    global root
    if {[llength $argv] != 3} {
        puts stderr "usage: datasheet.tcl PHOQUAD_RUN CORE_RUN RUN_NAME"
        exit 2
    }
    lassign $argv run core_run run_name
    cd $root
    if {[catch {
        set template [datasheet::slurp doc/datasheet.in.md]
        set fill [dict create]
        dict set fill RUN "Generated by scripts/datasheet.tcl on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1] from doc/datasheet.in.md. The electrical characteristics, area and output figures come from $run_name: `signoff run signoff/phoquad.toml` and `signoff run signoff/core.toml` on the drawn core's extracted netlist (C only) and the other blocks' schematics. Other figures name their record in runs/."
        dict set fill ELECTRICAL [datasheet::electrical $run signoff/phoquad.limits.toml]
        dict set fill NOISEVY [format %.2f [datasheet::figure $run/spec/noise/tt/run.log dr_vy_code0_db]]
        set mismatch runs/mismatch.md
        dict set fill MISMATCH "From runs/mismatch.md (`make mismatch`, [datasheet::record_date $mismatch], 24 fixed-seed samples at tt, extracted core):\n\n[datasheet::record_table $mismatch {## Figures}]\n\nThese are untrimmed (all trim bits low). The quad pairs' own offsets set the X THD and the product error under mismatch (doc/failures.md, Mismatch); the Trim section below gives them trimmed. These samples were drawn before the trim's split bases, so their draws differ from those of the trim record."
        set trim runs/trim_mismatch.md
        set trim_text "The project's own rows, from the same run:\n\n[datasheet::electrical $run signoff/phoquad.toml]\n"
        if {[file exists $trim]} {
            append trim_text "All 24 samples, from runs/trim_mismatch.md (`make trim-mismatch`, [datasheet::record_date $trim], tt, extracted core), the worst sample before and after trim:\n\n[datasheet::record_table $trim {## Worst sample}]\n\nThe offsets that the pair trim does not reach, over the same samples at 27 C:\n\n[datasheet::record_table $trim {## Offsets after trim}]"
        } else {
            append trim_text "The 24-sample record (`make trim-mismatch`, runs/trim_mismatch.md) has not been made yet; it stands in signoff/pending (mismatch-x-offset)."
        }
        dict set fill TRIM $trim_text
        set ol [datasheet::overload runs/overload.md]
        set beyond [datasheet::beyond $run]
        append beyond [format "| Overload recovery from 150 %% of full scale on X, to 1 %% of the final output, slowest of the five corners | %.0f ns | runs/overload.md (\`make overload\`, %s), extracted core |\n" [dict get $ol x] [datasheet::record_date runs/overload.md]]
        append beyond [format "| Overload recovery from 150 %% of full scale on Y, likewise | %.0f ns | the same |\n" [dict get $ol y]]
        set lin runs/linearity.md
        append beyond "| DC linearity map, 41 × 41 points over ±0.5 V, and THD against level at tt, fast_hot and slow_hot | see the record | $lin (`make linearity`, [datasheet::record_date $lin]), model |\n"
        dict set fill BEYOND [string trimright $beyond \n]
        dict set fill AREA [datasheet::area $core_run]
        set markers [regexp -all -inline {@[A-Z]+@} $template]
        foreach marker $markers {
            set key [string trim $marker @]
            if {![dict exists $fill $key]} { error "doc/datasheet.in.md: unknown marker $marker" }
        }
        dict for {key text} $fill {
            if {[string first "@$key@" $template] < 0} { error "doc/datasheet.in.md: no marker @$key@" }
            set template [string map [list "@$key@" [string trimright $text \n]] $template]
        }
        regsub {<!-- doc/datasheet.md is generated.*?-->\n\n} $template "" template
        set template "<!-- Generated by scripts/datasheet.tcl from doc/datasheet.in.md; edit that file. -->\n$template"
        set fh [open doc/datasheet.md w]
        puts -nonewline $fh $template
        close $fh
    } message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
    puts "== doc/datasheet.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::main $argv
}
