# Tests of the model's pair offsets and trim, model/phoquad.sv through model/tb_trim.sv (tcltest).
# Run: tclsh tests/model_trim.test  (exits non-zero on any failure)
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
configure -tmpdir [file join $scratch phoquad_model_trim_[pid]]

# sample and the equation's terms
set eps_a 0.08
set eps_b -0.05
set eps_d 0.02
set gain [expr {1.0*0.625}]
set x 0.8
set lsb [expr {0.1436e-3/(2*0.025865)}]

# Compiles and runs tb_trim on the sample; returns its "name = value" lines as a dict.
proc run_bench {} {
    global root eps_a eps_b eps_d
    set dir [makeDirectory bench]
    set options [list -Ptb_trim.eps_a=$eps_a -Ptb_trim.eps_b=$eps_b -Ptb_trim.eps_d=$eps_d]
    set sources [list [file join $root model phoquad.sv] [file join $root model tb_trim.sv]]
    exec iverilog -g2012 {*}$options -o [file join $dir trim.vvp] {*}$sources 2>@1
    set out [exec vvp -n [file join $dir trim.vvp]]
    set figures {}
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} { continue }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "tb_trim: '$line' holds no number"
        }
        dict set figures $name $value
    }
    return $figures
}

# A failed run leaves its message, and every test that asks for a figure fails with it.
set bench_error ""
if {[catch {run_bench} figures]} {
    set bench_error $figures
    set figures {}
}

proc figure {name} {
    if {$::bench_error ne ""} { error "tb_trim did not run: $::bench_error" }
    if {![dict exists $::figures $name]} { error "tb_trim printed no '$name'" }
    return [dict get $::figures $name]
}

# Curvature vout(+vx) + vout(-vx) - 2 vout(0) at vx = 0.5 V, from the equation.
proc curvature {ea eb y} {
    global gain x eps_d
    expr {-$gain*$x**2*(($ea - $eb) + $y*($ea + $eb + 2*$eps_d))}
}

proc close_to {values wanted tolerance} {
    foreach v $values w $wanted {
        if {abs($v - $w) > $tolerance} { return 0 }
    }
    return 1
}

test zero-code {at the zero code and default offsets, vout equals the untrimmed formula bit for bit} -body {
    list [figure zero_code_points] [figure zero_code_mismatches]
} -result {50 0}

test untrimmed-curvature {with offsets and no trim, both curvatures are the equation's} -body {
    set wanted [list [curvature $eps_a $eps_b 0.5] [curvature $eps_a $eps_b -0.5]]
    close_to [list [figure curvature_pos_before] [figure curvature_neg_before]] $wanted 1e-12
} -result 1

test knob-steps {each knob moves both curvatures by its step in the equation} -body {
    set wanted {}
    foreach y {0.5 -0.5} { lappend wanted [expr {[curvature [expr {$eps_a - $lsb}] $eps_b $y] - [curvature $eps_a $eps_b $y]}] }
    foreach y {0.5 -0.5} { lappend wanted [expr {[curvature $eps_a [expr {$eps_b - $lsb}] $y] - [curvature $eps_a $eps_b $y]}] }
    set got [list [figure step_a_pos] [figure step_a_neg] [figure step_b_pos] [figure step_b_neg]]
    close_to $got $wanted 1e-12
} -result 1

# Both curvatures vanish where each pair's offset less its trim equals -eps_d.
test codes {the search finds the codes that the offsets call for, with their signs} -body {
    list [figure code_a] [figure code_b] \
        [expr {round(($eps_a + $eps_d)/$lsb)}] [expr {round(($eps_b + $eps_d)/$lsb)}]
} -result {36 -11 36 -11}

test trimmed-curvature {at the codes found, both curvatures are within one code's worth} -body {
    set worth [expr {$gain*$x**2*$lsb*1.5}]
    list [expr {abs([figure curvature_pos_after]) <= $worth}] \
        [expr {abs([figure curvature_neg_after]) <= $worth}] \
        [expr {abs([figure curvature_pos_after]) < abs([figure curvature_pos_before])/50}]
} -result {1 1 1}

test sign-only {the sign bit with no magnitude (code 64) gives exactly no trim, on either knob} -body {
    list [figure sign_only_points] [figure sign_only_mismatches]
} -result {75 0}

test code-one {code 1 on knob A moves every grid point, so the sign-only check can see a trim} -body {
    figure code_one_changed
} -result 25

test bench-runs {tb_trim compiled and ran} -body {
    set bench_error
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [configure -tmpdir]
exit [expr {$failed > 0}]
