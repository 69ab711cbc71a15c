# limits.tcl: the rows of the locked table
namespace eval limits {}

# name -> dict of about, bench, figure, unit and, where given, min, max,
# stretch, corners, samples; in the file's order.
proc limits::rows {file} {
    if {[catch {open $file r} fh]} { error "cannot read $file" }
    set lines [split [read $fh] \n]
    close $fh
    set rows {}
    set row {}
    set in_spec 0
    foreach line [concat $lines {{[[end]]}}] {
        if {[regexp {^\[} $line]} {
            if {$in_spec} {
                if {![dict exists $row name] || ![dict exists $row figure]} { error "$file: a \[\[spec\]\] without name or figure" }
                dict set rows [dict get $row name] $row
            }
            set in_spec [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$in_spec || ![regexp {^(\w+)\s*=\s*(.+?)\s*$} $line -> key value]} { continue }
        if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
        if {$key eq "corners"} { set value [regexp -all -inline {[A-Za-z_0-9]+} $value] }
        dict set row $key $value
        if {$key eq "figure"} { dict set row bench [lindex [split $value .] 0] }
    }
    if {![dict size $rows]} { error "$file: no \[\[spec\]\] rows" }
    return $rows
}

# The limit as words: "at most -45", "at least 0.92, at most 1.08", "no limit".
proc limits::words {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    if {![llength $parts]} { return "no limit" }
    return [join $parts ", "]
}
