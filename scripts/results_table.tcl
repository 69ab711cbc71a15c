#!/usr/bin/env tclsh
# results_table.tcl: the README's table of results, typed out from one signoff
# run's spec/table.md and spec/values.csv (both written by signoff).
#   tclsh scripts/results_table.tcl RUN_FOLDER ?BEFORE_FOLDER?
# RUN_FOLDER is a signoff run's --out folder (e.g. build/signoff/phoquad), or a
# folder holding copies of its table.md and values.csv.  The row names come
# from signoff/phoquad.limits.toml and signoff/phoquad.toml (name and about
# of each [[spec]]).  Prints a
# markdown table: row, limit, tt figure, worst corner and figure (for a row
# with no limit, its range), status, netlist; with BEFORE_FOLDER (a run of the
# schematic before the layout, e.g. runs/before_layout), that run's tt and
# worst figures beside them.
if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: results_table.tcl RUN_FOLDER ?BEFORE_FOLDER?"; exit 2 }
set run [lindex $argv 0]
set before [lindex $argv 1]
source [file join [file dirname [file normalize [info script]]] figures.tcl]
set schematic_benches $figures::schematic_benches

proc spec_file {folder name} {
    if {[file exists $folder/spec/$name]} { return $folder/spec/$name }
    return $folder/$name
}

proc slurp {path} {
    if {[catch {open $path r} fh]} { puts stderr "results_table.tcl: cannot read $path"; exit 1 }
    set t [read $fh]; close $fh; return $t
}

# name <- about, from the locked table and the project's own rows
set names {}
set benches {}
foreach file {signoff/phoquad.limits.toml signoff/phoquad.toml} {
    set name ""
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\[} $line]} { set name ""; continue }
        if {[regexp {^name = "([^"]+)"} $line -> name]} { continue }
        if {$name ne "" && [regexp {^about = "([^"]+)"} $line -> about]} {
            dict set names $about $name
        }
        if {$name ne "" && [regexp {^figure = "([^."]+)\.} $line -> bench]} {
            dict set benches $name $bench
        }
    }
}

# runs/before_layout predates the locked table's wording of this row
dict set names "X feedthrough below full-scale product output: Vy 0, Vx 1 MHz 0.8 Vpp; worst of the mismatch run, untrimmed" x_feedthrough

# A row judged at one input state names it in its status, with what holds
# at the others (the datasheet says more).  The words fit one
# signoff status only: any other one stops the script.
set qualified {
    dynamic_range {{met (stretch)} {met at Vy = 0 (stretch); missed with Vy at full scale and Vx at 0}}
}

# tt figure of each row (the first tt value; mismatch rows give their samples)
proc tt_figures {folder} {
    set tt {}
    foreach line [lrange [split [slurp [spec_file $folder values.csv]] \n] 1 end] {
        set f [split $line ,]
        if {[llength $f] < 5} { continue }
        lassign $f row where value unit netlist
        if {$where eq "tt" && ![dict exists $tt $row]} { dict set tt $row $value }
    }
    return $tt
}

# one dict a row of table.md: limit, unit, tt, worst (with its corner), status
proc rows {folder} {
    global names
    set tt [tt_figures $folder]
    set out {}
    foreach line [split [slurp [spec_file $folder table.md]] \n] {
        if {![regexp {^\| (.*) \|$} $line -> body] || [string match "Row |*" $body] || [string match "---*" $body]} { continue }
        # the about text may hold escaped bars
        set cells [split [string map {"\\|" "\x01"} $body] |]
        set cells [lmap c $cells {string trim [string map {"\x01" "|"} $c]}]
        if {[llength $cells] != 8} { puts stderr "results_table.tcl: a row of table.md has [llength $cells] cells: $line"; exit 1 }
        lassign $cells about limit worst unit where least greatest status
        if {![dict exists $names $about]} { puts stderr "results_table.tcl: no row of the locked table or the configuration is about: $about"; exit 1 }
        set row [dict get $names $about]
        set t [expr {[dict exists $tt $row] ? "[dict get $tt $row] $unit" : "—"}]
        set w [expr {$worst ne "" ? "$worst $unit ($where)" : "—"}]
        # a row with no limit has no worst corner: give its range over the corners
        if {$limit eq "no limit" && $least ne ""} { set w "$least to $greatest $unit (range)" }
        regsub { on the (schematic|extracted layout)} $status {} st
        dict set out $row [dict create limit "$limit $unit" tt $t worst $w status $st measured [expr {$worst ne ""}]]
    }
    if {[dict size $out] == 0} { puts stderr "results_table.tcl: no rows in [spec_file $folder table.md]"; exit 1 }
    return $out
}

set now [rows $run]
if {$before ne ""} {
    set then [rows $before]
    puts "| Row | Limit | tt | Worst (where) | Status | Netlist | Schematic before layout: tt | worst |"
    puts "|---|---|---|---|---|---|---|---|"
} else {
    puts "| Row | Limit | tt | Worst (where) | Status | Netlist |"
    puts "|---|---|---|---|---|---|"
}
dict for {row r} $now {
    set bench [expr {[dict exists $benches $row] ? [dict get $benches $row] : ""}]
    if {![dict get $r measured]} {
        set netlist "—"
    } elseif {$bench in $schematic_benches} {
        set netlist "schematic"
    } else {
        set netlist "extracted core"
    }
    set status [dict get $r status]
    if {[dict exists $qualified $row]} {
        lassign [dict get $qualified $row] plain words
        if {$status ne $plain} { puts stderr "results_table.tcl: $row is '$status', not '$plain': its status words no longer fit"; exit 1 }
        set status $words
    }
    set line "| $row | [dict get $r limit] | [dict get $r tt] | [dict get $r worst] | $status | $netlist |"
    if {$before ne ""} {
        if {[dict exists $then $row]} {
            append line " [dict get $then $row tt] | [dict get $then $row worst] |"
        } else {
            append line " — | — |"
        }
    }
    puts $line
}
