#!/usr/bin/env tclsh
# model.tcl: fits the real-number model from block runs and compares it with the transistors

source [file join [file dirname [file normalize [info script]]] fit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set full_scale 0.25
set x0 0.64
set vy_quad 0.4

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

proc steps {first step count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} { lappend values [expr {$first + $step*$k}] }
    return $values
}

# Runs the decks side by side, one ngspice each, and waits for all of them.
# A deck whose ngspice exits non-zero is an error.
proc run_decks {dir decks} {
    global root running status
    set running 0
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        set log [open [file join $dir $name.log] w]
        set pipe [open [list | ngspice -b [file join $root $deck] 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list drain $pipe $log $name]
        incr running
    }
    while {$running > 0} { vwait running }
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        if {$status($name) ne "ok"} { error "ngspice on $deck: $status($name)" }
    }
}

proc drain {pipe log name} {
    global running status
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set status($name) "exited with an error ([string range $message 0 200])"
    } else {
        set status($name) ok
    }
    close $log
    incr running -1
}

proc main {} {
    global env root full_scale x0 vy_quad

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} { fail "cannot read $env($name)" }
    }
    foreach deck {x_block quad_block y_block grid} {
        if {![file readable [file join $root benches model $deck.sp]]} { fail "benches/model/$deck.sp is missing" }
    }
    foreach source {phoquad.sv tb_grid.sv} {
        if {![file readable [file join $root model $source]]} { fail "model/$source is missing" }
    }

    # run folder
    cd $dir
    foreach stale [concat [glob -nocomplain *.log] {xpath.spice model.vvp model.txt compare.txt}] {
        if {[file tail $stale] ne "command.log"} { file delete $stale }
    }
    foreach {name fixed} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        if {[file normalize $env($name)] ne [file normalize $fixed]} {
            file copy -force $env($name) $fixed
        }
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open .spiceinit w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fh "osdi [file join $osdi $model.osdi]"
    }
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh
    set env(PDK) ihp-sg13g2

    # X block and the transistor grid
    if {[catch {run_decks $dir {benches/model/x_block.sp benches/model/grid.sp}} message]} { fail $message }

    if {[catch {
        set rows [fit::read_points x_block.log xpoint 3 11]
        fit::check_stimulus $rows 0 [steps -0.5 0.1 11] x_block.log
        set vxs {}
        set ratios {}
        set ix ""
        foreach row $rows {
            lassign $row vx ip in
            if {$ip <= 0 || $in <= 0} { error "x_block.log: follower current $ip, $in at Vx = $vx" }
            lappend vxs $vx
            lappend ratios [expr {($ip - $in)/($ip + $in)}]
            if {abs($vx) < 1e-6} { set ix [expr {($ip + $in)/2}] }
        }
        lassign [fit::poly $vxs $ratios {0 1 3}] c0 c1 c3
        set vx_fs [expr {1.0/$c1}]
        set vx_os [expr {-$c0/$c1}]
        set a3x [expr {$c3/$c1}]
    } message]} { fail $message }

    set fh [open xpath.spice w]
    puts $fh "* written by tools/model.tcl from x_block.log"
    puts $fh [format ".param ix=%.6g" $ix]
    close $fh

    # quad and Y blocks
    if {[catch {run_decks $dir {benches/model/quad_block.sp benches/model/y_block.sp}} message]} { fail $message }

    if {[catch {
        set xs [steps -0.8 0.16 11]
        set rows [fit::read_points quad_block.log qpoint 3 22]
        fit::check_stimulus $rows 0 [concat $xs $xs] quad_block.log
        fit::check_stimulus $rows 1 [concat [lrepeat 11 $vy_quad] [lrepeat 11 -$vy_quad]] quad_block.log
        set odd {}
        foreach high [lrange $rows 0 10] low [lrange $rows 11 21] {
            lappend odd [expr {([lindex $high 2] - [lindex $low 2])/2}]
        }
        lassign [fit::poly $xs $odd {0 1 3}] s0 s1 s3
        set q3 [expr {$s3/$s1}]
        set vout_os [expr {([lindex $rows 5 2] + [lindex $rows 16 2])/2}]

        set vys [steps -0.5 0.1 11]
        set rows [fit::read_points y_block.log ypoint 3 22]
        fit::check_stimulus $rows 0 [concat [lrepeat 11 $x0] [lrepeat 11 -$x0]] y_block.log
        fit::check_stimulus $rows 1 [concat $vys $vys] y_block.log
        set odd {}
        foreach high [lrange $rows 0 10] low [lrange $rows 11 21] {
            lappend odd [expr {([lindex $high 2] - [lindex $low 2])/2}]
        }
        lassign [fit::poly $vys $odd {0 1 3}] d0 d1 d3
        set vy_os [expr {-$d0/$d1}]
        set a3y [expr {$d3/$d1}]

        # K*vx_fs from each block's scale, the other block's shape known
        set q_x0 [expr {$x0 + $q3*$x0**3}]
        set wp [expr {$vy_quad - $vy_os}]
        set wn [expr {-$vy_quad - $vy_os}]
        set ye_odd [expr {(($wp + $a3y*$wp**3) - ($wn + $a3y*$wn**3))/2}]
        set kfs_y [expr {$d1/$q_x0}]
        set kfs_quad [expr {$s1/$ye_odd}]
        set K [expr {($kfs_y + $kfs_quad)/2/$vx_fs}]
    } message]} { fail $message }

    # model over the grid
    set parameters [list K $K vx_fs $vx_fs vx_os $vx_os vy_os $vy_os vout_os $vout_os a3x $a3x a3y $a3y q3 $q3]
    set options {}
    foreach {name value} $parameters { lappend options [format "-Ptb_grid.%s=%.10g" $name $value] }
    if {[catch {
        exec iverilog -g2012 {*}$options -o model.vvp [file join $root model phoquad.sv] [file join $root model tb_grid.sv] 2>@1
        set fh [open model.txt w]
        puts -nonewline $fh [exec vvp -n model.vvp]
        close $fh
    } message]} { fail "model run: $message" }

    if {[catch {
        set grid [steps -0.5 0.25 5]
        set modelled {}
        set fh [open model.txt r]
        foreach line [split [read $fh] \n] {
            if {[regexp {^\s*-?[0-9]} $line]} { lappend modelled [regexp -all -inline {\S+} $line] }
        }
        close $fh
        if {[llength $modelled] != 25} { error "model.txt: [llength $modelled] grid lines, wanted 25" }
        set measured [fit::read_points grid.log gpoint 3 25]
        set model_out {}
        set transistor_out {}
        set k 0
        foreach i $grid {
            foreach j $grid {
                set a [lindex $modelled $k]
                set b [lindex $measured $k]
                if {[llength $a] != 3} { error "model.txt: '$a' is not 'vx vy vout'" }
                foreach v $a { if {![fit::is_number $v]} { error "model.txt: '$v' is no number" } }
                foreach row [list $a $b] {
                    if {abs([lindex $row 0] - $i) > 1e-6 || abs([lindex $row 1] - $j) > 1e-6} {
                        error "grid point $k reads ([lindex $row 0], [lindex $row 1]), wanted ($i, $j)"
                    }
                }
                lappend model_out [lindex $a 2]
                lappend transistor_out [lindex $b 2]
                incr k
            }
        }
        lassign [fit::worst $model_out $transistor_out] worst_index worst
    } message]} { fail $message }

    # residual table
    set fh [open compare.txt w]
    puts $fh "# written by tools/model.tcl: vx vy transistors model difference (V)"
    set k 0
    foreach i $grid {
        foreach j $grid {
            set m [lindex $model_out $k]
            set t [lindex $transistor_out $k]
            puts $fh [format "%5.2f %5.2f %12.6g %12.6g %12.4g" $i $j $t $m [expr {$m - $t}]]
            incr k
        }
    }
    close $fh

    set worst_vx [lindex $grid [expr {$worst_index / 5}]]
    set worst_vy [lindex $grid [expr {$worst_index % 5}]]
    puts "worst point: Vx $worst_vx V, Vy $worst_vy V"
    puts [format "kfs_y_v = %.6g" $kfs_y]
    puts [format "kfs_quad_v = %.6g" $kfs_quad]
    puts [format "k_per_v = %.6g" $K]
    puts [format "vx_fs_v = %.6g" $vx_fs]
    puts [format "ix_ua = %.6g" [expr {$ix*1e6}]]
    puts [format "vx_os_mv = %.6g" [expr {$vx_os*1e3}]]
    puts [format "vy_os_mv = %.6g" [expr {$vy_os*1e3}]]
    puts [format "vout_os_mv = %.6g" [expr {$vout_os*1e3}]]
    puts [format "a3x_per_v2 = %.6g" $a3x]
    puts [format "a3y_per_v2 = %.6g" $a3y]
    puts [format "q3 = %.6g" $q3]
    puts [format "err_pct_fs = %.6g" [expr {100*$worst/$full_scale}]]
}

main
