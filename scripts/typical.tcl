#!/usr/bin/env tclsh
# typical.tcl: run the multiplier at the typical corner and print its K,
# product error, largest npn VCE, and X-port and Y-port THD through `signoff
# sim` (the drawn core's extracted netlist, the other blocks' schematics; runs
# in build/signoff/typical).  Not a sign-off: `make test` runs `signoff run`.
set config signoff/phoquad.toml
set want {dc_grid {k_per_v product_err_pct vce_max_v} x_thd {thd_dbc} y_thd {thd_dbc}}
set code [catch {exec signoff sim $config dc_grid x_thd y_thd --corner tt -j 3 \
                     --out build/signoff/typical 2>@1} out]
set rc $code
foreach {bench names} $want {
    if {![regexp -line "^$bench tt: (.*)$" $out -> figs]} {
        puts "$bench: no result line"
        set rc 1
        continue
    }
    foreach name $names {
        if {[regexp "(?:^|\[ ,\])$name=(\[-+0-9.eE\]+)" $figs -> v]} {
            puts [format "%-8s %-16s %s" $bench $name $v]
        } else {
            puts "$bench: no figure $name in: $figs"
            set rc 1
        }
    }
}
if {$rc} { puts "\nsignoff sim said:\n$out" }
puts "(extracted core, other blocks schematic; tt: 3.3 V, 27 C; runs in build/signoff/typical)"
exit [expr {$rc != 0}]
