# fit.tcl: least-squares polynomial fits and run-log readers for tools/model.tcl
package require math::linearalgebra

namespace eval fit {}

# True for a finite decimal number (ngspice prints nan and inf as words).
proc fit::is_number {v} {
    return [expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}]
}

# Least-squares fit of ys against the sum of c_k * xs**p_k over the listed
# powers; returns the coefficients in the order of powers.
proc fit::poly {xs ys powers} {
    set n [llength $xs]
    set m [llength $powers]
    if {$n != [llength $ys]} { error "fit: [llength $xs] abscissae against [llength $ys] ordinates" }
    if {$m == 0} { error "fit: no powers given" }
    if {$n < $m} { error "fit: $n points for $m coefficients" }
    foreach v [concat $xs $ys] {
        if {![fit::is_number $v]} { error "fit: '$v' is no number" }
    }
    foreach p $powers {
        if {![string is integer -strict $p] || $p < 0} { error "fit: power '$p' is not a whole number" }
    }

    # abscissae scaled to a span of 1 to keep the design matrix well conditioned
    set span 0.0
    foreach x $xs { set span [expr {max($span, abs(double($x)))}] }
    if {$span == 0.0} { error "fit: every abscissa is zero" }

    set design {}
    foreach x $xs {
        set row {}
        foreach p $powers { lappend row [expr {(double($x)/$span)**$p}] }
        lappend design $row
    }
    set coefficients [::math::linearalgebra::leastSquaresSVD $design $ys]

    set result {}
    foreach c $coefficients p $powers {
        if {![fit::is_number $c]} { error "fit: singular problem" }
        lappend result [expr {$c / double($span)**$p}]
    }
    return $result
}

# Evaluates the polynomial with the given coefficients and powers at x.
proc fit::value {coefficients powers x} {
    set sum 0.0
    foreach c $coefficients p $powers { set sum [expr {$sum + $c*double($x)**$p}] }
    return $sum
}

# Largest |a - b| over two equal-length lists; returns {index difference}.
proc fit::worst {as bs} {
    if {[llength $as] != [llength $bs] || [llength $as] == 0} {
        error "worst: lists of [llength $as] and [llength $bs] values"
    }
    set index -1
    set largest -1.0
    set k 0
    foreach a $as b $bs {
        if {![fit::is_number $a] || ![fit::is_number $b]} {
            error "worst: '$a' or '$b' is no number"
        }
        set d [expr {abs($a - $b)}]
        if {$d > $largest} {
            set largest $d
            set index $k
        }
        incr k
    }
    return [list $index $largest]
}

# Reads the lines "TAG v1 v2 ..." of a run log; every one must hold columns
# numbers and there must be exactly count of them. Returns a list of rows.
proc fit::read_points {file tag columns count} {
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh

    set rows {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $tag} { continue }
        set fields [regexp -all -inline {\S+} $line]
        set values [lrange $fields 1 end]
        if {[llength $values] != $columns} {
            error "$file: '$line' has [llength $values] values, wanted $columns"
        }
        foreach v $values {
            if {![fit::is_number $v]} { error "$file: '$v' in '$line' is no number" }
        }
        lappend rows $values
    }
    if {[llength $rows] != $count} {
        error "$file: [llength $rows] lines '$tag', wanted $count"
    }
    return $rows
}

# Checks that column of rows steps through the expected values (a run that
# stopped early repeats its last point instead).
proc fit::check_stimulus {rows column expected file} {
    foreach row $rows want $expected {
        set got [lindex $row $column]
        if {abs($got - $want) > 1e-6} {
            error "$file: stimulus $got where $want was due"
        }
    }
}
