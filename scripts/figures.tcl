# figures.tcl: "name = number" figures of a run log
namespace eval figures {
    # benches whose core is the schematic even where the core's layout is
    # listed (their decks say why), and the trim cells' own benches, which
    # hold no core; every other bench of phoquad.toml simulates the extracted core
    variable schematic_benches {noise plain_quad trim_ref trim_dac trim_return}
}

# Each name asked for must be printed exactly once, as a finite number.
proc figures::read {file names} {
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]
    set text [::read $fh]
    close $fh

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        if {$name ni $names} { continue }
        if {[dict exists $found $name]} { error "$file: $name is printed twice" }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$file: '$line' holds no number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$file: no figure $name" }
    }
    return $found
}
