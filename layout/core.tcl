# phoquad core layout, drawn in Magic batch mode; writes build/layout/core.gds

# Sizes come from the leaf netlists that `make netlist` writes, so a resized
# device is redrawn at its new size.  Values are in microns.
proc netParam {cell inst key} {
    set file [open build/xschem/$cell.spice]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $inst} continue
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([a-z]+)=([0-9.eE+-]+)u?$} $field -> name value] && $name eq $key} {
                return $value
            }
        }
    }
    error "build/xschem/$cell.spice: no $key on $inst"
}

set rlLength  [netParam quad XRLP l]
set rlWidth   [netParam quad XRLP w]
set rcLength  [netParam quad XRCP l]
set rcWidth   [netParam quad XRCP w]
set mltWidth  [netParam quad XMLT w]
set mltLength [netParam quad XMLT l]
set mltFingers [netParam quad XMLT ng]
set trimLength [netParam quad {XRTPA[0]} l]
set trimWidth  [netParam quad {XRTPA[0]} w]

set ryLength  [netParam ygm XRY l]
set ryWidth   [netParam ygm XRY w]
set rtLength  [netParam ygm {XRTP[0]} l]
set rtWidth   [netParam ygm {XRTP[0]} w]
set mtWidth   [netParam ygm {XMTP[0]} w]
set mtLength  [netParam ygm {XMTP[0]} l]
set mtFingers [netParam ygm {XMTP[0]} ng]

# Fold: collector sources, common gate, replica, NMOS mirrors
set msWidth   [netParam ygm XMSP0 w]
set msLength  [netParam ygm XMSP0 l]
set msFingers [netParam ygm XMSP0 ng]
set rsLength  [netParam ygm XRSP0 l]
set rsWidth   [netParam ygm XRSP0 w]
set cgWidth   [netParam ygm XMCGP w]
set cgLength  [netParam ygm XMCGP l]
set cgFingers [netParam ygm XMCGP ng]
set crWidth   [netParam ygm XMCR w]
set crLength  [netParam ygm XMCR l]
set crFingers [netParam ygm XMCR ng]
set rrLength  [netParam ygm XRRR l]
set rrWidth   [netParam ygm XRRR w]
set mnWidth   [expr {2 * [netParam ygm {XMN1P[0]} w]}]
set mnLength  [netParam ygm {XMN1P[0]} l]
set mnFingers [expr {2 * [netParam ygm {XMN1P[0]} ng]}]
set rnLength  [netParam ygm {XRGP1[0]} l]
set rnWidth   [expr {2 * [netParam ygm {XRGP1[0]} w]}]

# XMNR and XMNG sit in the tail row on the tail's cell, XRNR and XRNG in its
# resistor array, so they must keep the tail's sizes
foreach inst {XMNR XMNG} {
    foreach key {w l ng} {
        if {[netParam ygm $inst $key] != [netParam ygm {XMTP[0]} $key]} {
            error "$inst $key differs from the tail's XMTP"
        }
    }
}
foreach inst {XRNR XRNG} {
    foreach key {w l} {
        if {[netParam ygm $inst $key] != [netParam ygm {XRTP[0]} $key]} {
            error "$inst $key differs from the tail's XRTP"
        }
    }
}

# The four trim banks share one array, so they must match in size and count
proc netCount {cell prefix} {
    set file [open build/xschem/$cell.spice]
    set text [read $file]
    close $file
    return [regexp -all -line "^$prefix\\\[\[0-9\]+\\\] " $text]
}
set trimUnits [netCount quad XRTPA]
if {$trimUnits % 2} { error "XRTPA has an odd unit count; each bank fills two rows" }
set trimPerRow [expr {$trimUnits / 2}]
foreach bank {XRTNA XRTPB XRTNB} {
    if {[netCount quad $bank] != $trimUnits} {
        error "$bank has not as many units as XRTPA"
    }
    foreach key {w l} {
        if {[netParam quad "$bank\[0\]" $key] != [netParam quad {XRTPA[0]} $key]} {
            error "$bank $key differs from XRTPA"
        }
    }
}

# Floorplan
set npnPitch   6.7      ;# npn13G2 cells abut
set rowPitch   15.0     ;# a row, four tracks and a tie stripe
set trackWidth 0.8
set wideSpace  0.6      ;# beside every wide line, so no run length matters
set riserWidth 2.0
set plateWidth 4.0      ;# diode emitter plates, about 0.05 ohm a square in metal3 and metal4

# Helpers, all in microns on the 5 nm grid
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc device {type args} {
    set p [dict merge [sg13g2::${type}_defaults] $args]
    catch {set p [sg13g2::${type}_check $p]}
    return [magic::gencell_makecell sg13g2::$type {*}$p]
}

# Substrate tie stripe with its metal1
proc ptap {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect psubstratepcontact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Horizontal track and the via that lands a riser or stub on it
proc track {y x1 x2} {
    rect metal2 $x1 $y $x2 [expr {$y + $::trackWidth}]
}
proc via12 {x1 y1 x2 y2} { rect m2contact $x1 $y1 $x2 $y2 }
proc via23 {x1 y1 x2 y2} { rect m3contact $x1 $y1 $x2 $y2 }
proc via34 {x1 y1 x2 y2} { rect via3 $x1 $y1 $x2 $y2 }
proc via45 {x1 y1 x2 y2} { rect via4 $x1 $y1 $x2 $y2 }

# Land a vertical metal1 stub (x1..x2) on the track at y
proc landM1 {x1 x2 y} {
    via12 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $::trackWidth - 0.1}]
}
proc landM3 {x1 x2 y} {
    via23 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + $::trackWidth - 0.1}]
}

# Track levels around an npn row at y: two above for collectors, two below
# for bases, a substrate tie stripe in between.  The npn13G2 cell spans
# -3.33..3.78 about its origin.
proc above {y k} { return [expr {$y + 4.4 + 1.4 * $k}] }
proc below {y k} { return [expr {$y - 4.8 - 1.4 * $k}] }
proc tieLevel {y} { return [expr {$y + 7.2}] }

# npn13G2 unit and its pins
proc npn {x y} { place npn13G2 $x $y }

proc collectorTo {x y level} {
    rect metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$level + $::trackWidth}]
    landM1 [expr {$x - 0.925}] [expr {$x + 0.925}] $level
}
proc baseTo {x y level} {
    rect metal1 [expr {$x - 0.975}] [expr {$y - 1.02}] [expr {$x + 0.975}] $level
    landM1 [expr {$x - 0.975}] [expr {$x + 0.975}] $level
}

# Emitter pad up to metal3
proc emitterM3 {x y} {
    via23 [expr {$x - 0.8}] [expr {$y - 0.65}] [expr {$x + 0.8}] [expr {$y + 0.65}]
}

# Dummy: collector, base and emitter shorted in metal1 and tied to vss
proc dummy {x y tieX} {
    npn $x $y
    rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.7}] $tieX [expr {$y + 0.7}]
}

# Emitter bar of an npn row: metal2 to metal4 over the pads, vias between units
proc emitterBar {xs y} {
    set x1 [expr {[lindex $xs 0] - 0.925}]
    set x2 [expr {[lindex $xs end] + 0.925}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer $x1 [expr {$y - 0.785}] $x2 [expr {$y + 0.77}]
    }
    foreach x $xs { emitterM3 $x $y }
    foreach x [lrange $xs 0 end-1] {
        via34 [expr {$x + 1.4}] [expr {$y - 0.6}] [expr {$x + 2.6}] [expr {$y + 0.6}]
        via34 [expr {$x + 4.1}] [expr {$y - 0.6}] [expr {$x + 5.3}] [expr {$y + 0.6}]
    }
}

# Device cells
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

set rlCell  [device rppd w $rlWidth l $rlLength bar 0 guard 0]
set rcCell  [device rppd w $rcWidth l $rcLength bar 0 guard 0]
set ryCell  [device rppd w $ryWidth l $ryLength bar 0 guard 0]
set rtCell  [device rppd w $rtWidth l $rtLength bar 0 guard 0 nx 11]
set trimCell [device rppd w $trimWidth l $trimLength bar 0 guard 0 nx [expr {$trimPerRow + 2}]]
set mtCell  [device sg13_hv_nmos w [expr {$mtWidth / double($mtFingers)}] l $mtLength nf $mtFingers guard 0 viagate 0 botc 0]
set mltCell [device sg13_hv_pmos w [expr {$mltWidth / double($mltFingers)}] l $mltLength nf $mltFingers guard 0 viagate 0 botc 0]

# Fold cells.  Each NMOS mirror device and its resistor is drawn as two
# halves so that the pair of a mirror can be interleaved; LVS merges them.
set msCell [device sg13_hv_pmos w [expr {$msWidth / double($msFingers)}] l $msLength nf $msFingers guard 0 viagate 0 botc 0]
set cgCell [device sg13_hv_pmos w [expr {$cgWidth / double($cgFingers)}] l $cgLength nf $cgFingers guard 0 viagate 0 botc 0]
set crCell [device sg13_hv_pmos w [expr {$crWidth / double($crFingers)}] l $crLength nf $crFingers guard 0 viagate 0 botc 0]
set mnCell [device sg13_hv_nmos w [expr {$mnWidth / double($mnFingers)}] l $mnLength nf [expr {$mnFingers / 2}] guard 0 viagate 0 botc 0]
set rsCell [device rppd w $rsWidth l $rsLength bar 0 guard 0 nx 19]
set rnCell [device rppd w [expr {$rnWidth / 2.0}] l $rnLength bar 0 guard 0 nx 10]
set rrCell [device rppd w $rrWidth l $rrLength bar 0 guard 0]

load core
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Quad and predistortion diodes
#
# Four quad rows of eight units about x = 0, the trim resistors, then the
# diode row of twelve.  Rows hold one emitter net each (ep, en, en, ep);
# units alternate ABBAABBA so that Q1..Q4 share one centroid.  Collector
# tracks run above each row (outp nearest), base tracks below (Q1 and Q4
# nearest).
# ---------------------------------------------------------------------------

set quadY0 0.0
set quadRows {{Q1 Q2} {Q4 Q3} {Q3 Q4} {Q2 Q1}}
array set collectorOf {Q1 outp Q2 outn Q3 outp Q4 outn}
array set baseOf      {Q1 bpa  Q2 bna  Q3 bnb  Q4 bpb}
array set baseLevel   {Q1 0    Q2 1    Q3 1    Q4 0}
set abba {A B B A A B B A}

proc unitX {c n} { return [expr {($c - ($n - 1) / 2.0) * $::npnPitch}] }

# Riser columns outside the widest row (diodes plus dummies), inside out
set arrayEdge [expr {[unitX 13 12] + 3.35 + 1.0}]
set column(bn)   [expr {$arrayEdge + $riserWidth / 2.0}]
set column(bp)   [expr {$column(bn) + $riserWidth + $wideSpace}]
set column(outn) [expr {$column(bp) + $riserWidth + $wideSpace}]
set column(outp) [expr {$column(outn) + $riserWidth + $wideSpace}]
set column(vdd)  [expr {$column(outp) + $riserWidth + $wideSpace}]
set ringInner [expr {$column(vdd) + $riserWidth / 2.0 + 1.2}]
set ringOuter [expr {$ringInner + 1.0}]

# Base risers beside the quad rows, bpa bna bpb bnb from the inside on the
# left and from the outside on the right, so that every base net's tracks
# have one length
set trimPitch [expr {$trimWidth + 0.48}]
set baseEdge [expr {max([unitX 8 8] + 3.35, ($trimPerRow + 1) / 2.0 * $trimPitch + $trimWidth / 2.0) + 1.0}]
foreach net {bpa bna bpb bnb} k {0 1 2 3} {
    set baseColumn($net) [list \
        [expr {-$baseEdge - $riserWidth / 2.0 - $k * ($riserWidth + $wideSpace)}] \
        [expr {$baseEdge + $riserWidth / 2.0 + (3 - $k) * ($riserWidth + $wideSpace)}]]
}

proc riser {net y1 y2} {
    foreach side {-1 1} {
        set xc [expr {$side * $::column($net)}]
        rect metal3 [expr {$xc - $::riserWidth / 2.0}] $y1 [expr {$xc + $::riserWidth / 2.0}] $y2
    }
}
# Track across the array, landed on its riser at both sides
proc busTrack {net y} {
    set xr [expr {$::column($net) + $::riserWidth / 2.0}]
    track $y -$xr $xr
    foreach side {-1 1} {
        set xc [expr {$side * $::column($net)}]
        landM3 [expr {$xc - $::riserWidth / 2.0}] [expr {$xc + $::riserWidth / 2.0}] $y
    }
}
proc baseTrack {net y} {
    set half [expr {$::riserWidth / 2.0}]
    lassign $::baseColumn($net) xl xr
    track $y [expr {$xl - $half}] [expr {$xr + $half}]
    foreach xc [list $xl $xr] {
        landM3 [expr {$xc - $half}] [expr {$xc + $half}] $y
    }
}

set quadXs {}
for {set c 0} {$c < 8} {incr c} { lappend quadXs [unitX $c 8] }

for {set r 0} {$r < 4} {incr r} {
    set y [expr {$quadY0 + $r * $rowPitch}]
    lassign [lindex $quadRows $r] devA devB
    foreach x $quadXs kind $abba {
        set dev [expr {$kind eq "A" ? $devA : $devB}]
        npn $x $y
        collectorTo $x $y [above $y [expr {$collectorOf($dev) eq "outp" ? 0 : 1}]]
        baseTo $x $y [below $y $baseLevel($dev)]
    }
    emitterBar $quadXs $y

    dummy [unitX -1 8] $y -$ringInner
    dummy [unitX 8 8] $y $ringInner

    busTrack outp [above $y 0]
    busTrack outn [above $y 1]
    foreach dev [list $devA $devB] {
        baseTrack $baseOf($dev) [below $y $baseLevel($dev)]
    }
}

# Quad emitter strap positions: ep takes the even gaps, en the odd ones.
# The metal5 straps are drawn with the fold, where they end.
for {set g 0} {$g < 7} {incr g} {
    lappend strapXs([expr {$g % 2 == 0 ? "ep" : "en"}]) [expr {[lindex $quadXs $g] + $npnPitch / 2.0}]
}

# ---------------------------------------------------------------------------
# Trim resistors
#
# Eight rows of Rt units between the quad and the diodes, half a bank a row:
# RTPA and RTPB in rows 0, 3, 4 and 7, RTNA and RTNB in rows 1, 2, 5 and 6.
# A and B alternate along each row, mirrored about x = 0, so each row holds
# as many of both and every bank is centred on the array.  Each row has its
# base tracks on one side and its own plate track on the other, and a dummy
# at each end.
# ---------------------------------------------------------------------------

# The base tracks repeat their order rather than mirror it, so that each
# base net has one track next to its row and one beyond
set trimGaps {{bpa bpb} {bp bna bnb} {bn bn} {bna bnb bp} {bpa bpb} {bp bna bnb} {bn bn} {bna bnb bp} {bpa bpb}}
set trimRows {{p a} {n b} {n a} {p b} {p b} {n a} {n b} {p a}}   ;# diode side and the middle unit's pair
set trimPad [expr {$trimLength / 2.0 + 0.425}]
set trimHalf [expr {$trimWidth / 2.0 - 0.07}]
set trimX0 [expr {-($trimPerRow + 1) / 2.0 * $trimPitch}]
set lastChannel [tieLevel [expr {$quadY0 + 3 * $rowPitch}]]

# Track levels and row centres, upwards from the last quad channel
set y [expr {$lastChannel + 1.0 + $wideSpace}]
foreach gap $trimGaps g {0 1 2 3 4 5 6 7 8} {
    set trimLevels($g) {}
    foreach net $gap {
        lappend trimLevels($g) [list $net $y]
        set y [expr {$y + $trackWidth + $wideSpace}]
    }
    if {$g < 8} {
        set trimY($g) [expr {$y - $wideSpace + 0.3 + $trimPad}]
        set y [expr {$trimY($g) + $trimPad + 0.3}]
    }
}
set trimTop [expr {$y - $wideSpace}]

foreach g {0 1 2 3 4 5 6 7 8} {
    foreach track $trimLevels($g) {
        lassign $track net level
        if {$net in {bp bn}} {
            busTrack $net $level
            if {![info exists plateBottom($net)]} { set plateBottom($net) $level }
        } else {
            baseTrack $net $level
        }
    }
}

# A pad lands on the nearest track of its own nets
proc nearestTrack {levels nets} {
    foreach track $levels {
        lassign $track net level
        if {$net in $nets} { return $level }
    }
    error "no track for $nets"
}

foreach row $trimRows r {0 1 2 3 4 5 6 7} {
    lassign $row side middle
    set yc $trimY($r)
    place $trimCell 0 $yc
    for {set i 0} {$i < $trimPerRow} {incr i} {
        set x [expr {$trimX0 + ($i + 1) * $trimPitch}]
        set pair $middle
        if {int(abs($i - ($trimPerRow - 1) / 2.0)) % 2} {
            set pair [expr {$middle eq "a" ? "b" : "a"}]
        }
        set nets [list b$side$pair b$side]
        set x1 [expr {$x - $trimHalf}]
        set x2 [expr {$x + $trimHalf}]

        set level [nearestTrack [lreverse $trimLevels($r)] $nets]
        rect metal1 $x1 $level $x2 [expr {$yc - $trimLength / 2.0 - 0.055}]
        landM1 $x1 $x2 $level
        set level [nearestTrack $trimLevels([expr {$r + 1}]) $nets]
        rect metal1 $x1 [expr {$yc + $trimLength / 2.0 + 0.055}] $x2 [expr {$level + $trackWidth}]
        landM1 $x1 $x2 $level
    }
}

# Dummies shorted under one metal1 strip a side, down to the channel's tie
foreach x [list $trimX0 [expr {-$trimX0}]] {
    rect metal1 [expr {$x - $trimHalf}] $lastChannel [expr {$x + $trimHalf}] [expr {$trimY(7) + $trimPad}]
}

# Diode row: bases and collectors at vdd, emitters up to the bp plate or
# down to the bn plate.  Both plates are tapped at both ends, where the
# risers from the trim rows meet them, so the bases see the diodes' mean
# emitter.  The bn plate clears the base risers' tops.
set diodeY [expr {$trimTop + $wideSpace + $plateWidth + 3.9}]
set diodeXs {}
for {set c 0} {$c < 12} {incr c} { lappend diodeXs [unitX $c 12] }
set diodeAbba {A B B A A B B A A B B A}
set bpPlateLow  [expr {$diodeY + 3.9}]
set bpPlateHigh [expr {$bpPlateLow + $plateWidth}]
set bnPlateHigh [expr {$diodeY - 3.9}]
set bnPlateLow  [expr {$bnPlateHigh - $plateWidth}]

foreach x $diodeXs kind $diodeAbba {
    npn $x $diodeY
    collectorTo $x $diodeY [above $diodeY 0]
    baseTo $x $diodeY [below $diodeY [expr {$kind eq "A" ? 0 : 1}]]
    emitterM3 $x $diodeY
    if {$kind eq "A"} {
        rect metal3 [expr {$x - 0.925}] [expr {$diodeY - 0.785}] [expr {$x + 0.925}] $bpPlateLow
    } else {
        rect metal3 [expr {$x - 0.925}] $bnPlateHigh [expr {$x + 0.925}] [expr {$diodeY + 0.77}]
    }
}
dummy [unitX -1 12] $diodeY -$ringInner
dummy [unitX 12 12] $diodeY $ringInner

foreach {net low high} [list bp $bpPlateLow $bpPlateHigh bn $bnPlateLow $bnPlateHigh] {
    set xr [expr {$column($net) + $riserWidth / 2.0}]
    rect metal3 -$xr $low $xr $high
    rect metal4 -$xr $low $xr $high
    via34 [expr {-$xr + 0.3}] [expr {$low + 0.3}] [expr {$xr - 0.3}] [expr {$high - 0.3}]
}

# Diode collectors' vdd track, out to the vdd risers
set xv [expr {$column(vdd) + $riserWidth / 2.0}]
set yv [above $diodeY 0]
track $yv -$xv $xv
foreach side {-1 1} {
    set xc [expr {$side * $column(vdd)}]
    landM3 [expr {$xc - $riserWidth / 2.0}] [expr {$xc + $riserWidth / 2.0}] $yv
}

# Diode base resistors RDP and RDN: QDP's bases on the dbp track, QDN's on
# the dbn track below it, each track ending at one rppd unit on either side,
# in the bay between the diode row's dummies and the bn riser.  Each unit
# stands upright between its track and the collectors' vdd track, joined to
# both in metal2: RDP's units nearer the row, RDN's beyond them.
set rdWidth  [netParam predist {XRDP[0]} w]
set rdLength [netParam predist {XRDP[0]} l]
foreach inst {{XRDP[1]} {XRDN[0]} {XRDN[1]}} {
    foreach key {w l} {
        if {[netParam predist $inst $key] != [netParam predist {XRDP[0]} $key]} {
            error "$inst $key differs from XRDP\[0\]"
        }
    }
}
set rdCell [device rppd w $rdWidth l $rdLength bar 0 guard 0]
set rdPadIn [expr {$rdLength / 2.0 + 0.055}]   ;# pad's inner edge from the unit's centre
set rdHalf [expr {$rdWidth / 2.0 - 0.07}]      ;# half the pad's metal2 width
set bayX0 [expr {[unitX 12 12] + 3.35}]
set rdX(dbp) [expr {$bayX0 + 1.8}]
set rdX(dbn) [expr {$rdX(dbp) + $rdWidth + 2.4}]
set rdY(dbp) $diodeY
set rdY(dbn) [expr {$diodeY - 0.5}]
foreach net {dbp dbn} k {0 1} {
    set yt [below $diodeY $k]
    set xe [expr {$rdX($net) + $rdHalf}]
    track $yt -$xe $xe
    foreach side {-1 1} {
        set x [expr {$side * $rdX($net)}]
        place $rdCell $x $rdY($net)
        # lower pad down to its track, upper pad up to the vdd track
        rect metal2 [expr {$x - $rdHalf}] [expr {$yt + $trackWidth}] [expr {$x + $rdHalf}] [expr {$rdY($net) - $rdPadIn}]
        rect metal2 [expr {$x - $rdHalf}] [expr {$rdY($net) + $rdPadIn}] [expr {$x + $rdHalf}] $yv
    }
}

# Substrate ties: one stripe in every channel and a ring round the array
set arrayBottom [expr {[below $quadY0 1] - 1.6}]
set arrayTop    [expr {[tieLevel $diodeY] + 1.0}]
set tieYs [list $arrayBottom [tieLevel $diodeY]]
for {set r 0} {$r < 4} {incr r} { lappend tieYs [tieLevel [expr {$quadY0 + $r * $rowPitch}]] }
foreach yt $tieYs {
    ptap -$ringOuter $yt $ringOuter [expr {$yt + 1.0}]
}
ptap -$ringOuter $arrayBottom -$ringInner $arrayTop
ptap $ringInner $arrayBottom $ringOuter $arrayTop

# ---------------------------------------------------------------------------
# Loads and CM sense above the diodes
#
# Horizontal rows, mirror-symmetric about their middle: RCP, RLP, RLN, RCN.
# Outputs enter at the left ends, lt and cm leave at the right.
# ---------------------------------------------------------------------------

set yRcp [expr {$arrayTop + 3.0 + $rcWidth / 2.0 + 0.2}]
set yRlp [expr {$yRcp + $rcWidth / 2.0 + 2.2 + $rlWidth / 2.0 + 0.2}]
set yRln [expr {$yRlp + $rlWidth + 2.6}]
set yRcn [expr {$yRln + $rlWidth / 2.0 + 2.2 + $rcWidth / 2.0 + 0.2}]

place $rcCell 0 $yRcp 90
place $rlCell 0 $yRlp 90
place $rlCell 0 $yRln 90
place $rcCell 0 $yRcn 90

# Resistor end pads sit 0.055..0.425 beyond the body
proc padInner {length} { return [expr {$length / 2.0 + 0.055}] }

proc endToRiser {y inner net} {
    set xc [expr {-$::column($net)}]
    rect metal2 [expr {$xc - $::riserWidth / 2.0}] [expr {$y - 0.4}] -$inner [expr {$y + 0.4}]
    via23 [expr {$xc - 0.9}] [expr {$y - 0.3}] [expr {$xc + 0.9}] [expr {$y + 0.3}]
}
set rcInner [padInner $rcLength]
set rlInner [padInner $rlLength]
endToRiser $yRcp $rcInner outp
endToRiser $yRlp $rlInner outp
endToRiser $yRln $rlInner outn
endToRiser $yRcn $rcInner outn
set outpTop [expr {$yRlp + 0.4}]
set outnTop [expr {$yRcn + 0.4}]

# cm column where the bp riser ends below
set xCm $column(bp)
foreach y [list $yRcp $yRcn] {
    rect metal2 $rcInner [expr {$y - 0.4}] [expr {$xCm + $riserWidth / 2.0}] [expr {$y + 0.4}]
    via23 [expr {$xCm - 0.9}] [expr {$y - 0.3}] [expr {$xCm + 0.9}] [expr {$y + 0.3}]
}
rect metal3 [expr {$xCm - $riserWidth / 2.0}] [expr {$yRcp - 0.4}] [expr {$xCm + $riserWidth / 2.0}] [expr {$yRcn + 0.4}]
pin cm metal3 $xCm [expr {($yRcp + $yRcn) / 2.0}]

# lt column from the load tops up to the PMOS drains
set xLt [expr {$rlInner + 2.5}]
foreach y [list $yRlp $yRln] {
    rect metal2 $rlInner [expr {$y - 0.4}] [expr {$xLt + 1.0}] [expr {$y + 0.4}]
    via23 [expr {$xLt - 0.9}] [expr {$y - 0.3}] [expr {$xLt + 0.9}] [expr {$y + 0.3}]
}

# ---------------------------------------------------------------------------
# Load-top PMOS XMLT, its nwell tie below it
# ---------------------------------------------------------------------------

set yMlt [expr {$yRcn + 13.0}]
place $mltCell 0 $yMlt
set mltPitch 0.88
set mltHalf [expr {$mltFingers * $mltPitch / 2.0}]

set tieLow [expr {$yMlt - 6.715 - 2.5}]
rect nwell [expr {-$mltHalf - 1.2}] [expr {$tieLow - 0.6}] [expr {$mltHalf + 1.2}] $yMlt
rect nsubstratendiff [expr {-$mltHalf}] $tieLow $mltHalf [expr {$tieLow + 1.0}]
rect nsubstratencontact [expr {-$mltHalf + 0.2}] [expr {$tieLow + 0.2}] [expr {$mltHalf - 0.2}] [expr {$tieLow + 0.8}]
set xv [expr {$column(vdd) + $riserWidth / 2.0}]
rect metal1 -$xv $tieLow $xv [expr {$tieLow + 1.0}]
foreach side {-1 1} {
    set xc [expr {$side * $column(vdd)}]
    rect metal2 [expr {$xc - 1.0}] $tieLow [expr {$xc + 1.0}] [expr {$tieLow + 1.0}]
    via12 [expr {$xc - 0.9}] [expr {$tieLow + 0.1}] [expr {$xc - 0.1}] [expr {$tieLow + 0.9}]
    via23 [expr {$xc + 0.1}] [expr {$tieLow + 0.1}] [expr {$xc + 0.9}] [expr {$tieLow + 0.9}]
}

# Drains (even fingers) on the lower metal3 bar, sources on the upper one
set drainLow  [expr {$yMlt - 5.5}]
set drainHigh [expr {$yMlt - 1.0}]
set sourceLow  [expr {$yMlt + 0.5}]
set sourceHigh [expr {$yMlt + 5.0}]
rect metal3 [expr {-$mltHalf - 0.2}] $drainLow [expr {$mltHalf + 0.2}] $drainHigh
rect metal3 -$xv $sourceLow $xv $sourceHigh
for {set k 0} {$k <= $mltFingers} {incr k} {
    set x [expr {-$mltHalf + $k * $mltPitch}]
    if {$k % 2 == 0} {
        via23 [expr {$x - 0.1}] [expr {$drainLow + 0.3}] [expr {$x + 0.1}] [expr {$drainHigh - 0.3}]
    } else {
        via23 [expr {$x - 0.1}] [expr {$sourceLow + 0.3}] [expr {$x + 0.1}] [expr {$sourceHigh - 0.3}]
    }
}
rect metal3 [expr {$xLt - 1.0}] [expr {$yRlp - 0.4}] [expr {$xLt + 1.0}] [expr {$drainLow + 1.0}]

# Gates joined in metal1 above the fingers
rect metal1 [expr {-$mltHalf + 0.21}] [expr {$yMlt + 6.045}] [expr {$mltHalf - 0.21}] [expr {$yMlt + 6.8}]
pin ltg metal1 0 [expr {$yMlt + 6.5}]
set vddTop $sourceHigh

# ---------------------------------------------------------------------------
# MOS wiring
#
# A generated cell has its stripes at a pitch of l + 0.38 about its origin,
# the gate pads on its +y side.  dir is -1 for a cell placed at 180 degrees.
# Metal3 bars over each half pick the stripes of one parity with via2.
# ---------------------------------------------------------------------------

proc outerStripe {nf l} { return [expr {$nf * ($l + 0.38) / 2.0}] }
proc stripeX {x nf l k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] }

# side 1 is the half towards the gate pads; returns the bar's outer edge
proc mosBar {x y dir finger nf l side parity {xRight ""}} {
    set half [outerStripe $nf $l]
    if {$side > 0} {
        set a 1.0
        set b [expr {$finger / 2.0 - 1.0}]
    } else {
        set a [expr {-$finger / 2.0 + 0.5}]
        set b -1.0
    }
    if {$xRight eq ""} { set xRight [expr {$x + $half + 0.1}] }
    rect metal3 [expr {$x - $half - 0.1}] [expr {$y + $dir * $a}] $xRight [expr {$y + $dir * $b}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [stripeX $x $nf $l $k]
        via23 [expr {$xs - 0.1}] [expr {$y + $dir * ($a + 0.3)}] [expr {$xs + 0.1}] [expr {$y + $dir * ($b - 0.3)}]
    }
    return [expr {$y + $dir * ($side > 0 ? $b : $a)}]
}

# Gates joined in metal1 beyond the pads; returns the bar's outer edge
proc gateBar {x y dir finger nf l} {
    set half [outerStripe $nf $l]
    rect metal1 [expr {$x - $half + 0.21}] [expr {$y + $dir * ($finger / 2.0 + 0.045)}] \
        [expr {$x + $half - 0.21}] [expr {$y + $dir * ($finger / 2.0 + 0.8)}]
    return [expr {$y + $dir * ($finger / 2.0 + 0.8)}]
}

# Dummy: every stripe and gate under one metal1 plate, run on to a tie at yTie
proc mosDummy {x y dir finger nf l yTie} {
    set half [expr {[outerStripe $nf $l] + 0.15}]
    rect metal1 [expr {$x - $half}] [expr {$y + $dir * ($finger / 2.0 + 0.8)}] [expr {$x + $half}] $yTie
}

# Metal3 stub from yFrom to the track at level, landed on metal2 or metal4
proc drop {x yFrom level layer {half 0.8}} {
    rect metal3 [expr {$x - $half}] $yFrom [expr {$x + $half}] \
        [expr {$level > $yFrom ? $level + $::trackWidth : $level}]
    set box [list [expr {$x - $half + 0.1}] [expr {$level + 0.1}] [expr {$x + $half - 0.1}] [expr {$level + 0.7}]]
    if {$layer eq "metal2"} { via23 {*}$box } else { via34 {*}$box }
}

# Metal1 stub from yFrom to the metal2 track at level
proc metal1Stub {x1 x2 yFrom level} {
    rect metal1 $x1 $yFrom $x2 [expr {$level > $yFrom ? $level + $::trackWidth : $level}]
    landM1 $x1 $x2 $level
}

proc ntap {x1 y1 x2 y2} {
    rect nsubstratendiff $x1 $y1 $x2 $y2
    rect nsubstratencontact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Metal1 stripe across the core, taken up to the vdd risers at both ends
proc vddStripe {y1 y2} {
    set xv [expr {$::column(vdd) + $::riserWidth / 2.0}]
    rect metal1 -$xv $y1 $xv $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    foreach side {-1 1} {
        set xc [expr {$side * $::column(vdd)}]
        rect metal2 [expr {$xc - 1.0}] [expr {$ym - 0.4}] [expr {$xc + 1.0}] [expr {$ym + 0.4}]
        via12 [expr {$xc - 0.9}] [expr {$ym - 0.3}] [expr {$xc - 0.1}] [expr {$ym + 0.3}]
        via23 [expr {$xc + 0.1}] [expr {$ym - 0.3}] [expr {$xc + 0.9}] [expr {$ym + 0.3}]
    }
}

# ---------------------------------------------------------------------------
# Y fold
#
# Under the quad: XRRR, the common-gate row, the fp/fn/en/ep channel, the
# NMOS fold mirrors over their resistors, then the collector sources in two
# rows about their resistors.  cp and cn rise at the sides on metal3, as do
# vpb and vcg from the tail row.
# ---------------------------------------------------------------------------

set cpColumn   $column(bp)      ;# the quad's riser columns are free down here
set biasColumn $column(outn)

# XRRR lies across the top, vdd at its left end, sr at its right
set yRr [expr {$arrayBottom - 2.5}]
place $rrCell 0 $yRr 90
set rrInner [padInner $rrLength]
endToRiser $yRr $rrInner vdd

# Common-gate row: XMCGP, XMCR, XMCGN, each in its own well with a tie at
# its side
set cgFinger [expr {$cgWidth / double($cgFingers)}]
set crFinger [expr {$crWidth / double($crFingers)}]
set cgTall [expr {max($cgFinger, $crFinger)}]
set cgX 15.0
set yC [expr {$yRr - 1.18 - 0.6 - 5.2 - $cgTall / 2.0}]
proc cgLevel {k} { return [expr {$::yC + $::cgTall / 2.0 + 1.6 + 1.4 * $k}] }
place $cgCell -$cgX $yC
place $crCell 0 $yC
place $cgCell $cgX $yC

set cgHalf [outerStripe $cgFingers $cgLength]
set crHalf [outerStripe $crFingers $crLength]
set cgPsd [expr {$cgHalf + 0.33}]
set crPsd [expr {$crHalf + 0.33}]
set cgWellLow [expr {$yC - $cgTall / 2.0 - 0.715}]
set cgWellHigh [expr {$yC + $cgTall / 2.0 + 0.525}]
set cgTieLow [expr {$yC - $cgTall / 2.0}]
set cgTieHigh [expr {$yC + $cgTall / 2.0 - 0.2}]
foreach side {-1 1} {
    set xo [expr {$side * ($cgX + $cgPsd + 1.2)}]
    set xt [expr {$xo + $side * 1.0}]
    ntap $xo $cgTieLow $xt $cgTieHigh
    rect nwell [expr {$xt + $side * 0.6}] $cgWellLow [expr {$side * $cgX}] $cgWellHigh
    metal1Stub [expr {min($xo, $xt)}] [expr {max($xo, $xt)}] $cgTieHigh [cgLevel 0]
}
set crTie [expr {$crPsd + 1.2}]
ntap $crTie $cgTieLow [expr {$crTie + 1.0}] $cgTieHigh
rect nwell 0 $cgWellLow [expr {$crTie + 1.6}] $cgWellHigh
metal1Stub $crTie [expr {$crTie + 1.0}] $cgTieHigh [cgLevel 2]

# tracks: cp and cn, vcg, sr
track [cgLevel 0] [expr {-$cpColumn - 1.0}] [expr {-$cgX + 5.8}]
track [cgLevel 0] [expr {$cgX - 5.8}] [expr {$cpColumn + 1.0}]
track [cgLevel 1] [expr {-$cgX - 4.2}] [expr {$biasColumn + 1.0}]
track [cgLevel 2] $crTie [expr {$rrInner + 0.4}]
landM3 [expr {-$cpColumn - 1.0}] [expr {-$cpColumn + 1.0}] [cgLevel 0]
landM3 [expr {$cpColumn - 1.0}] [expr {$cpColumn + 1.0}] [cgLevel 0]
landM3 [expr {$biasColumn - 1.0}] [expr {$biasColumn + 1.0}] [cgLevel 1]
rect metal2 [expr {$rrInner + 0.05}] [cgLevel 2] [expr {$rrInner + 0.35}] $yRr

# XMCGP and XMCGN: sources up to cp/cn, gates to vcg, drains down to fp/fn
foreach side {-1 1} {
    set x [expr {$side * $cgX}]
    set top [mosBar $x $yC 1 $cgFinger $cgFingers $cgLength 1 0]
    foreach dx {-5.0 0.0 5.0} { drop [expr {$x + $dx}] $top [cgLevel 0] metal2 }
    set gate [gateBar $x $yC 1 $cgFinger $cgFingers $cgLength]
    foreach dx {-3.0 3.0} { metal1Stub [expr {$x + $dx - 0.6}] [expr {$x + $dx + 0.6}] $gate [cgLevel 1] }
}

# XMCR: drain and gate to vcg, source through the tie's metal to sr
set top [mosBar 0 $yC 1 $crFinger $crFingers $crLength 1 1]
drop 1.1 $top [cgLevel 1] metal2 0.7
set gate [gateBar 0 $yC 1 $crFinger $crFingers $crLength]
metal1Stub -1.5 -0.3 $gate [cgLevel 1]
mosBar 0 $yC 1 $crFinger $crFingers $crLength -1 0 [expr {$crTie + 1.0}]
rect metal2 $crTie [expr {$yC - 6.0}] [expr {$crTie + 1.0}] [expr {$yC - 2.0}]
via12 [expr {$crTie + 0.2}] [expr {$yC - 5.8}] [expr {$crTie + 0.8}] [expr {$yC - 4.2}]
via23 [expr {$crTie + 0.2}] [expr {$yC - 3.8}] [expr {$crTie + 0.8}] [expr {$yC - 2.2}]

# NMOS fold mirrors, each drawn as two halves.  All four devices share one
# centroid; the crossover (XMN2P on en, XMN2N on ep) is made in the channel.
set mnFinger [expr {$mnWidth / double($mnFingers)}]
set mnNf [expr {$mnFingers / 2}]
set mnHalf [outerStripe $mnNf $mnLength]
set mnPitch [expr {2 * ($mnHalf + 0.15 + 0.27)}]   ;# thick-oxide markers abut
set mirrorOrder {D 1P 1N 2P 2N 2N 2P 1N 1P D}
set yN [expr {$cgWellLow - 0.6 - 0.8 - 4.2 - 1.6 - $mnFinger / 2.0}]
proc mnX {i} { return [expr {($i - 4.5) * $::mnPitch}] }
proc channelLevel {k} { return [expr {$::yN + $::mnFinger / 2.0 + 1.6 + 1.4 * $k}] }
proc mirrorSourceLevel {k} { return [expr {$::yN - $::mnFinger / 2.0 - 3.6 - 1.4 * $k}] }
set channelOf   {fn 0 fp 1 en 2 ep 3}
set gateOf {1P fp 2P fp 1N fn 2N fn}
set drainOf {1P fp 2P en 1N fn 2N ep}
set sourceOf {1P 0 2P 1 1N 2 2N 3}
set mnTie [expr {$yN - $mnFinger / 2.0 - 2.4}]

set xMirror [expr {[mnX 9] + 1.2}]
track [channelLevel 0] -$xMirror $xMirror
track [channelLevel 1] -$xMirror $xMirror
rect metal4 -$xMirror [channelLevel 2] $xMirror [expr {[channelLevel 2] + $trackWidth}]
rect metal4 -$xMirror [channelLevel 3] $xMirror [expr {[channelLevel 3] + $trackWidth}]
for {set k 0} {$k < 4} {incr k} { track [mirrorSourceLevel $k] -$xMirror $xMirror }
ptap -$ringOuter $mnTie $ringOuter [expr {$mnTie + 1.0}]

foreach kind $mirrorOrder i {0 1 2 3 4 5 6 7 8 9} {
    set x [mnX $i]
    place $mnCell $x $yN
    if {$kind eq "D"} {
        mosDummy $x $yN 1 $mnFinger $mnNf $mnLength [expr {$mnTie + 0.5}]
        continue
    }
    set top [mosBar $x $yN 1 $mnFinger $mnNf $mnLength 1 1]
    set net [dict get $drainOf $kind]
    drop $x $top [channelLevel [dict get $channelOf $net]] [expr {$net in {en ep} ? "metal4" : "metal2"}]
    set gate [gateBar $x $yN 1 $mnFinger $mnNf $mnLength]
    metal1Stub [expr {$x - 2.4}] [expr {$x - 1.2}] $gate [channelLevel [dict get $channelOf [dict get $gateOf $kind]]]
    set bottom [mosBar $x $yN 1 $mnFinger $mnNf $mnLength -1 0]
    drop $x $bottom [mirrorSourceLevel [dict get $sourceOf $kind]] metal2
}

# XMCGP and XMCGN drains drop between the mirror units
foreach side {-1 1} net {fp fn} {
    set bottom [mosBar [expr {$side * $cgX}] $yC 1 $cgFinger $cgFingers $cgLength -1 1]
    for {set k 1} {$k < 10} {incr k} {
        set x [expr {$k * $mnPitch}]
        if {abs($x - $cgX) < $cgHalf - 0.9} {
            drop [expr {$side * $x}] $bottom [channelLevel [dict get $channelOf $net]] metal2
        }
    }
}

# Quad emitter straps down to ep and en
foreach net {ep en} rows {{0 3} {1 2}} {
    set yTop [expr {$quadY0 + [lindex $rows 1] * $rowPitch + 0.77}]
    set level [channelLevel [dict get $channelOf $net]]
    foreach xg $strapXs($net) {
        rect metal5 [expr {$xg - 1.0}] $level [expr {$xg + 1.0}] $yTop
        via45 [expr {$xg - 0.6}] [expr {$level + 0.1}] [expr {$xg + 0.6}] [expr {$level + 0.7}]
        foreach r $rows {
            set y [expr {$quadY0 + $r * $rowPitch}]
            via45 [expr {$xg - 0.6}] [expr {$y - 0.6}] [expr {$xg + 0.6}] [expr {$y + 0.6}]
        }
    }
}

# Mirror resistors, halves in the devices' order, bottoms to vss
set rnHalfWidth [expr {$rnWidth / 2.0}]
set rnPitch [expr {$rnHalfWidth + 0.48}]
set rnPad [expr {$rnLength / 2.0 + 0.055}]
set rnStub [expr {$rnHalfWidth / 2.0 - 0.07}]
set yRn [expr {[mirrorSourceLevel 3] - 0.6 - $rnLength / 2.0 - 0.61}]
set rnTie [expr {$yRn - $rnLength / 2.0 - 0.61 - 2.5}]
place $rnCell 0 $yRn
foreach kind $mirrorOrder i {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {($i - 4.5) * $rnPitch}]
    if {$kind eq "D"} {
        rect metal1 [expr {$x - $rnStub}] [expr {$yRn + $rnPad}] [expr {$x + $rnStub}] [expr {$mnTie + 0.5}]
    } else {
        metal1Stub [expr {$x - $rnStub}] [expr {$x + $rnStub}] [expr {$yRn + $rnPad}] [mirrorSourceLevel [dict get $sourceOf $kind]]
    }
    rect metal1 [expr {$x - $rnStub}] [expr {$rnTie + 0.5}] [expr {$x + $rnStub}] [expr {$yRn - $rnPad}]
}
ptap -$ringOuter $rnTie $ringOuter [expr {$rnTie + 1.0}]

# Collector sources: row A over the resistors, row B flipped under them.
# XMSP (P) and XMSN (N) run ABBA along each row and swap between rows, with
# XMSR (R) and a dummy in the middle; the resistors follow in one row.
set msFinger [expr {$msWidth / double($msFingers)}]
set msHalf [outerStripe $msFingers $msLength]
set msPitch [expr {2 * ($msHalf + 0.33)}]   ;# pSD edges abut
set rowA {D P N N P R P N N P D}
set rowB {D N P P N D N P P N D}
proc msX {i} { return [expr {($i - 5) * $::msPitch}] }
set msDrain {P 1 N 2 R 0}
set msSource {P 0 N 1 R 2}
set xUnits [expr {[msX 9] + 1.0}]
set xWell [expr {5.5 * $msPitch + 0.35}]

set yA [expr {$rnTie - 0.6 - 0.8 - 2.8 - 3.2 - $msFinger / 2.0}]
set rsHalf [expr {$rsWidth / 2.0 - 0.07}]
set rsPitch [expr {$rsWidth + 0.48}]
set rsPad [expr {$rsLength / 2.0 + 0.055}]
set yRs [expr {$yA - $msFinger / 2.0 - 3.4 - 2.8 - 0.6 - $rsLength / 2.0 - 0.61}]
set vddLow [expr {$yRs - $rsLength / 2.0 - 2.6}]
set vddHigh [expr {$vddLow + 1.5}]
proc sourceLevelB {k} { return [expr {$::vddLow - 1.4 - 1.4 * $k}] }
set yB [expr {[sourceLevelB 1] - 0.6 - 2.0 - $msFinger / 2.0}]

# Well tie stripe to vdd
proc wellTie {y1 y2} {
    set x [expr {$::xWell - 0.85}]
    rect nsubstratendiff -$x $y1 $x $y2
    rect nsubstratencontact [expr {-$x + 0.2}] [expr {min($y1, $y2) + 0.2}] [expr {$x - 0.2}] [expr {max($y1, $y2) - 0.2}]
    vddStripe $y1 $y2
}

# Gate out on metal3: the gate-side well tie keeps metal1 across the row
proc gateUp {x y dir finger level} {
    set edge [expr {$y + $dir * ($finger / 2.0 + 0.1)}]
    rect metal2 [expr {$x - 3.6}] $edge [expr {$x - 2.4}] [expr {$y + $dir * ($finger / 2.0 + 2.6)}]
    via12 [expr {$x - 3.5}] [expr {$y + $dir * ($finger / 2.0 + 0.2)}] [expr {$x - 2.5}] [expr {$y + $dir * ($finger / 2.0 + 0.65)}]
    via23 [expr {$x - 3.5}] [expr {$y + $dir * ($finger / 2.0 + 1.9)}] [expr {$x - 2.5}] [expr {$y + $dir * ($finger / 2.0 + 2.5)}]
    drop [expr {$x - 3.0}] [expr {$y + $dir * ($finger / 2.0 + 1.8)}] $level metal2 0.6
}

# The fingers are too long for one tie to reach their far ends (LU.a), so
# each row has a tie on both sides
foreach row {A B} {
    if {$row eq "A"} {
        set y $yA
        set dir 1
        set order $rowA
    } else {
        set y $yB
        set dir -1
        set order $rowB
    }
    set gateLevels {}
    for {set k 0} {$k < 3} {incr k} {
        lappend gateLevels [expr {$dir > 0 ? $y + $msFinger / 2.0 + 3.2 + 1.4 * $k : $y - $msFinger / 2.0 - 4.0 - 1.4 * $k}]
    }
    if {$dir > 0} {
        set sourceLevels {}
        for {set k 0} {$k < 3} {incr k} { lappend sourceLevels [expr {$y - $msFinger / 2.0 - 3.4 - 1.4 * $k}] }
    } else {
        set sourceLevels [list [sourceLevelB 0] [sourceLevelB 1]]
    }
    set tieLow [expr {$y - $dir * ($msFinger / 2.0 + 2.0)}]
    set tieHigh [expr {$y - $dir * ($msFinger / 2.0 + 1.0)}]
    set tieMid [expr {($tieLow + $tieHigh) / 2.0}]
    set msTie($row) $tieMid

    rect nwell -$xWell [expr {$y - $dir * ($msFinger / 2.0 + 2.6)}] $xWell [expr {$y + $dir * ($msFinger / 2.0 + 2.9)}]
    wellTie $tieLow $tieHigh
    wellTie [expr {$y + $dir * ($msFinger / 2.0 + 1.3)}] [expr {$y + $dir * ($msFinger / 2.0 + 2.3)}]

    foreach {net k} {vpb 0 cp 1 cn 2} {
        set level [lindex $gateLevels $k]
        switch $net {
            vpb {
                track $level [expr {-$biasColumn - 1.0}] $xUnits
                landM3 [expr {-$biasColumn - 1.0}] [expr {-$biasColumn + 1.0}] $level
            }
            cp {
                track $level [expr {-$cpColumn - 1.0}] $xUnits
                landM3 [expr {-$cpColumn - 1.0}] [expr {-$cpColumn + 1.0}] $level
            }
            cn {
                track $level -$xUnits [expr {$cpColumn + 1.0}]
                landM3 [expr {$cpColumn - 1.0}] [expr {$cpColumn + 1.0}] $level
            }
        }
    }
    foreach level $sourceLevels { track $level -$xUnits $xUnits }

    foreach kind $order i {0 1 2 3 4 5 6 7 8 9 10} {
        set x [msX $i]
        place $msCell $x $y [expr {$dir > 0 ? "" : "180"}]
        if {$kind eq "D"} {
            mosDummy $x $y $dir $msFinger $msFingers $msLength $tieMid
            continue
        }
        set gateSide [mosBar $x $y $dir $msFinger $msFingers $msLength 1 1]
        drop $x $gateSide [lindex $gateLevels [dict get $msDrain $kind]] metal2
        gateBar $x $y $dir $msFinger $msFingers $msLength
        gateUp $x $y $dir $msFinger [lindex $gateLevels 0]
        set sourceSide [mosBar $x $y $dir $msFinger $msFingers $msLength -1 0]
        drop $x $sourceSide [lindex $sourceLevels [dict get $msSource $kind]] metal2
    }
    set gateTracks($row) $gateLevels
}

# Source resistors: tops to row A's source tracks, bottoms to vdd
set rsOrder {D P N N P P N N P R P N N P P N N P D}
place $rsCell 0 $yRs
foreach kind $rsOrder i [lsearch -all $rsOrder *] {
    set x [expr {($i - 9) * $rsPitch}]
    if {$kind eq "D"} {
        rect metal1 [expr {$x - $rsHalf}] [expr {$yRs + $rsPad}] [expr {$x + $rsHalf}] $msTie(A)
    } else {
        set level [expr {$yA - $msFinger / 2.0 - 3.4 - 1.4 * [dict get $msSource $kind]}]
        metal1Stub [expr {$x - $rsHalf}] [expr {$x + $rsHalf}] [expr {$yRs + $rsPad}] $level
    }
    rect metal1 [expr {$x - $rsHalf}] $vddLow [expr {$x + $rsHalf}] [expr {$yRs - $rsPad}]
}
vddStripe $vddLow $vddHigh

# ssp and ssn join the two rows beside the resistors
set xSs [expr {9 * $rsPitch + $rsWidth / 2.0 + 2.0}]
foreach side {-1 1} k {0 1} {
    set xc [expr {$side * $xSs}]
    set levelA [expr {$yA - $msFinger / 2.0 - 3.4 - 1.4 * $k}]
    rect metal3 [expr {$xc - 1.0}] [sourceLevelB $k] [expr {$xc + 1.0}] [expr {$levelA + $trackWidth}]
    landM3 [expr {$xc - 1.0}] [expr {$xc + 1.0}] $levelA
    landM3 [expr {$xc - 1.0}] [expr {$xc + 1.0}] [sourceLevelB $k]
}
set foldBottom [expr {[lindex $gateTracks(B) 2] - 0.6}]

# ---------------------------------------------------------------------------
# Y pair: 25 + 25 units in five rows of ten, Ry in the middle slot
# ---------------------------------------------------------------------------

set yPitch 17.0                          ;# Ry's end pads clear the next rows' tracks
set ryHalfGap [expr {$npnPitch / 2.0}]   ;# Ry takes one unit slot, so both halves stay on the unit grid
set yRowTop [expr {$foldBottom - 8.2 - 0.6}]
set yRow0   [expr {$yRowTop - 4 * $yPitch}]
proc xP {c} { return [expr {-$::ryHalfGap - 3.35 - (4 - $c) * $::npnPitch}] }
proc xN {c} { return [expr {$::ryHalfGap + 3.35 + $c * $::npnPitch}] }

set yEdge [expr {-[xP -1] + 3.35 + 1.0}]
set yColumn(b) [expr {$yEdge + $riserWidth / 2.0}]
set yRingInner [expr {$yColumn(b) + $riserWidth / 2.0 + 1.2}]
set yRingOuter [expr {$yRingInner + 1.0}]

set unitXs {}
for {set c 0} {$c < 5} {incr c} { lappend unitXs [xP $c] }
for {set c 0} {$c < 5} {incr c} { lappend unitXs [xN $c] }
set xLeft  [expr {[xP 0] - 1.0}]
set xRight [expr {[xN 4] + 1.0}]

# Rows read left to right over both halves.  Rows 1 and 3 mirror rows 0
# and 4, and the middle row balances on its own, so XQYP (P) and XQYN (N)
# share a centroid in both axes.
set yRows {
    {P N N P P N N P P N}
    {N P P N N P P N N P}
    {P N N P P N N P N P}
    {N P P N N P P N N P}
    {P N N P P N N P P N}
}

# Emitters: P units up to the ye_p rail on metal4, N units down to the ye_n
# rail on metal5
proc emitterUp {x y} {
    emitterM3 $x $y
    rect metal3 [expr {$x - 0.8}] [expr {$y - 0.65}] [expr {$x + 0.8}] [expr {$y + 2.4}]
    via34 [expr {$x - 0.6}] [expr {$y + 1.2}] [expr {$x + 0.6}] [expr {$y + 2.2}]
}
proc emitterDown {x y} {
    emitterM3 $x $y
    rect metal3 [expr {$x - 0.8}] [expr {$y - 2.4}] [expr {$x + 0.8}] [expr {$y + 0.65}]
    rect metal4 [expr {$x - 0.8}] [expr {$y - 2.4}] [expr {$x + 0.8}] [expr {$y - 1.0}]
    via34 [expr {$x - 0.7}] [expr {$y - 2.2}] [expr {$x - 0.1}] [expr {$y - 1.2}]
    via45 [expr {$x + 0.1}] [expr {$y - 2.2}] [expr {$x + 0.7}] [expr {$y - 1.2}]
}

for {set r 0} {$r < 5} {incr r} {
    set y [expr {$yRow0 + $r * $yPitch}]
    foreach x $unitXs kind [lindex $yRows $r] {
        npn $x $y
        set k [expr {$kind eq "P" ? 0 : 1}]
        collectorTo $x $y [above $y $k]
        baseTo $x $y [below $y $k]
        if {$kind eq "P"} { emitterUp $x $y } else { emitterDown $x $y }
    }
    rect metal4 [expr {[xP 0] - 0.925}] [expr {$y + 1.0}] [expr {[xN 4] + 0.925}] [expr {$y + 2.4}]
    rect metal5 [expr {[xP 0] - 0.925}] [expr {$y - 2.4}] [expr {[xN 4] + 0.925}] [expr {$y - 1.0}]
    dummy [xP -1] $y -$yRingInner
    dummy [xN 5] $y $yRingInner

    track [above $y 0] [expr {-$cpColumn - 1.0}] $xRight
    landM3 [expr {-$cpColumn - 1.0}] [expr {-$cpColumn + 1.0}] [above $y 0]
    track [above $y 1] $xLeft [expr {$cpColumn + 1.0}]
    landM3 [expr {$cpColumn - 1.0}] [expr {$cpColumn + 1.0}] [above $y 1]
    track [below $y 0] [expr {-$yColumn(b) - 1.0}] $xRight
    landM3 [expr {-$yColumn(b) - 1.0}] [expr {-$yColumn(b) + 1.0}] [below $y 0]
    track [below $y 1] $xLeft [expr {$yColumn(b) + 1.0}]
    landM3 [expr {$yColumn(b) - 1.0}] [expr {$yColumn(b) + 1.0}] [below $y 1]
}

# Emitter straps between units: ye_p on metal4 left of Ry, ye_n on metal5 right
set xStrapP [expr {[xP 3] + $npnPitch / 2.0}]
set xStrapN [expr {-$xStrapP}]
set yBarTop [expr {$yRowTop + 2.4}]

# Ry in the middle slot, centred on the middle row; its ends reach the
# straps on metal3
set yRy [expr {$yRow0 + 2 * $yPitch}]
place $ryCell 0 $yRy
set ryPad [expr {$ryLength / 2.0 + 0.055}]
set ryPadHalf [expr {$ryWidth / 2.0 - 0.07}]
foreach side {1 -1} {
    set y1 [expr {$yRy + $side * $ryPad}]
    set y2 [expr {$yRy + $side * ($ryPad + 0.85)}]
    rect metal2 -$ryPadHalf $y1 $ryPadHalf $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    via23 [expr {-$ryPadHalf + 0.1}] [expr {$ym - 0.3}] [expr {$ryPadHalf - 0.1}] [expr {$ym + 0.3}]
    if {$side > 0} {
        rect metal3 [expr {$xStrapP - 1.0}] [expr {$ym - 0.4}] $ryPadHalf [expr {$ym + 0.4}]
        via34 [expr {$xStrapP - 0.8}] [expr {$ym - 0.3}] [expr {$xStrapP + 0.8}] [expr {$ym + 0.3}]
    } else {
        rect metal3 -$ryPadHalf [expr {$ym - 0.4}] [expr {$xStrapN + 1.0}] [expr {$ym + 0.4}]
        rect metal4 [expr {$xStrapN - 1.0}] [expr {$ym - 0.4}] [expr {$xStrapN + 1.0}] [expr {$ym + 0.4}]
        via34 [expr {$xStrapN - 0.9}] [expr {$ym - 0.3}] [expr {$xStrapN - 0.1}] [expr {$ym + 0.3}]
        via45 [expr {$xStrapN + 0.1}] [expr {$ym - 0.3}] [expr {$xStrapN + 0.9}] [expr {$ym + 0.3}]
    }
}

# Substrate ties, split round Ry, and the ring
set yBlockBottom [expr {[below $yRow0 1] - 1.6}]
set yBlockTop [expr {[tieLevel $yRowTop] + 1.0}]
for {set r -1} {$r <= 4} {incr r} {
    set yt [expr {$r < 0 ? $yBlockBottom : [tieLevel [expr {$yRow0 + $r * $yPitch}]]}]
    ptap -$yRingOuter $yt -2.6 [expr {$yt + 1.0}]
    ptap 2.6 $yt $yRingOuter [expr {$yt + 1.0}]
}
ptap -$yRingOuter $yBlockBottom -$yRingInner $yBlockTop
ptap $yRingInner $yBlockBottom $yRingOuter $yBlockTop

# Base risers; the collector tracks land on the fold's cp and cn risers
foreach side {-1 1} {
    set xb [expr {$side * $yColumn(b)}]
    rect metal3 [expr {$xb - 1.0}] [below $yRow0 1] [expr {$xb + 1.0}] [expr {[below $yRowTop 0] + $trackWidth}]
}
pin yp metal3 -$yColumn(b) [expr {[below $yRow0 0] + 0.4}]
pin yn metal3 $yColumn(b) [expr {[below $yRow0 0] + 0.4}]

# ---------------------------------------------------------------------------
# Tail sinks XMTP/XMTN with XMB0 in the middle, ABBA about it, XMNR (R) and
# XMNG (G) at the ends, and their rppd in the same order below
# ---------------------------------------------------------------------------

set tailOrder {R P N N P B P N N P G}
set mosPitch 7.96     ;# the cells abut, so their thick-oxide markers merge
set yMos [expr {$yBlockBottom - 21.5}]
set tieMos [expr {$yMos - 9.0}]
proc mosX {i} { return [expr {($i - 5) * $::mosPitch}] }
proc tailLevel {k} { return [expr {$::yMos + 8.4 + 1.4 * $k}] }
proc sourceLevel {k} { return [expr {$::yMos - 10.4 - 1.4 * $k}] }
set tailDrain {P 1 N 2 B 0 G 3 R 4}
set tailSource {P 0 N 1 B 2 G 3 R 4}

set xTail [expr {[mosX 10] + 4.5}]
track [tailLevel 0] -$xTail $xTail
rect metal4 -$xTail [tailLevel 1] $xTail [expr {[tailLevel 1] + $trackWidth}]
rect metal5 -$xTail [tailLevel 2] $xTail [expr {[tailLevel 2] + $trackWidth}]
track [tailLevel 3] [expr {[mosX 10] - 1.0}] [expr {$biasColumn + 1.0}]
landM3 [expr {$biasColumn - 1.0}] [expr {$biasColumn + 1.0}] [tailLevel 3]
track [tailLevel 4] [expr {-$biasColumn - 1.0}] [expr {[mosX 0] + 1.0}]
landM3 [expr {-$biasColumn - 1.0}] [expr {-$biasColumn + 1.0}] [tailLevel 4]
for {set k 0} {$k < 5} {incr k} { track [sourceLevel $k] -$xTail $xTail }

# Straps down from the Y block onto their tracks
rect metal4 [expr {$xStrapP - 1.0}] [tailLevel 1] [expr {$xStrapP + 1.0}] $yBarTop
rect metal5 [expr {$xStrapN - 1.0}] [tailLevel 2] [expr {$xStrapN + 1.0}] [expr {$yRowTop - 1.0}]

foreach kind $tailOrder i {0 1 2 3 4 5 6 7 8 9 10} {
    set x [mosX $i]
    place $mtCell $x $yMos

    # drains on a metal3 bar over the upper half, sources over the lower
    rect metal3 [expr {$x - 3.66}] [expr {$yMos + 1.0}] [expr {$x + 3.66}] [expr {$yMos + 6.0}]
    rect metal3 [expr {$x - 3.66}] [expr {$yMos - 6.5}] [expr {$x + 3.66}] [expr {$yMos - 1.5}]
    foreach f {-2 0 2} {
        set xf [expr {$x + $f * 1.78}]
        via23 [expr {$xf - 0.1}] [expr {$yMos + 1.3}] [expr {$xf + 0.1}] [expr {$yMos + 5.7}]
    }
    foreach f {-1 1} {
        set xf [expr {$x + $f * 1.78}]
        via23 [expr {$xf - 0.1}] [expr {$yMos - 6.2}] [expr {$xf + 0.1}] [expr {$yMos - 1.8}]
    }

    # gates joined above the fingers, to iby
    rect metal1 [expr {$x - 3.35}] [expr {$yMos + 7.045}] [expr {$x + 3.35}] [expr {$yMos + 7.8}]
    rect metal1 [expr {$x - 3.2}] [expr {$yMos + 7.8}] [expr {$x - 1.6}] [expr {[tailLevel 0] + $trackWidth}]
    landM1 [expr {$x - 3.2}] [expr {$x - 1.6}] [tailLevel 0]

    # drain stub
    set level [tailLevel [dict get $tailDrain $kind]]
    rect metal3 [expr {$x - 0.8}] [expr {$yMos + 6.0}] [expr {$x + 0.8}] [expr {$level + $trackWidth}]
    switch $kind {
        P { via34 [expr {$x - 0.7}] [expr {$level + 0.1}] [expr {$x + 0.7}] [expr {$level + 0.7}] }
        N {
            rect metal4 [expr {$x - 0.8}] $level [expr {$x + 0.8}] [expr {$level + $trackWidth}]
            via34 [expr {$x - 0.7}] [expr {$level + 0.1}] [expr {$x - 0.1}] [expr {$level + 0.7}]
            via45 [expr {$x + 0.1}] [expr {$level + 0.1}] [expr {$x + 0.7}] [expr {$level + 0.7}]
        }
        default { landM3 [expr {$x - 0.8}] [expr {$x + 0.8}] $level }
    }

    # source stub
    set level [sourceLevel [dict get $tailSource $kind]]
    rect metal3 [expr {$x - 0.8}] $level [expr {$x + 0.8}] [expr {$yMos - 6.5}]
    landM3 [expr {$x - 0.8}] [expr {$x + 0.8}] $level
}
ptap -$xTail $tieMos $xTail [expr {$tieMos + 1.0}]
pin iby metal2 -$xTail [expr {[tailLevel 0] + 0.4}]

# Resistor array: tops up to the source tracks in metal1, bottoms to vss
set rtPitch [expr {$rtWidth + 0.48}]
set yRt [expr {[sourceLevel 4] - 1.0 - $rtLength / 2.0 - 0.425}]
place $rtCell 0 $yRt
set rtPad [expr {$rtLength / 2.0 + 0.055}]
set rtHalf [expr {$rtWidth / 2.0 - 0.07}]
set tieRt [expr {$yRt - $rtLength / 2.0 - 0.61 - 2.5}]
foreach kind $tailOrder i {0 1 2 3 4 5 6 7 8 9 10} {
    set x [expr {($i - 5) * $rtPitch}]
    set level [sourceLevel [dict get $tailSource $kind]]
    rect metal1 [expr {$x - $rtHalf}] [expr {$yRt + $rtPad}] [expr {$x + $rtHalf}] [expr {$level + $trackWidth}]
    landM1 [expr {$x - $rtHalf}] [expr {$x + $rtHalf}] $level
    rect metal1 [expr {$x - $rtHalf}] [expr {$tieRt + 0.5}] [expr {$x + $rtHalf}] [expr {$yRt - $rtPad}]
}
ptap -$xTail $tieRt $xTail [expr {$tieRt + 1.0}]

# vss spines down both sides join every tie stripe in metal, because a
# resistor body tied only through the substrate counts as open
foreach y [list $tieRt $tieMos $yBlockBottom [expr {$yBlockTop - 1.0}]] {
    ptap -$ringOuter $y $ringOuter [expr {$y + 1.0}]
}
ptap -$ringOuter $tieRt -$ringInner $arrayBottom
ptap $ringInner $tieRt $ringOuter $arrayBottom

# Risers
set riserBottom [expr {[below $quadY0 1] - 0.2}]
riser bn   $plateBottom(bn) $bnPlateHigh
riser bp   $plateBottom(bp) $bpPlateHigh
foreach net {bpa bna bpb bnb} {
    foreach xc $baseColumn($net) {
        rect metal3 [expr {$xc - $riserWidth / 2.0}] $riserBottom [expr {$xc + $riserWidth / 2.0}] $trimTop
    }
}
riser outn [above $quadY0 0] $outnTop
riser outp [above $quadY0 0] $outpTop
riser vdd  [expr {$msTie(B) - 0.5}] $vddTop
foreach side {-1 1} {
    set xc [expr {$side * $cpColumn}]
    rect metal3 [expr {$xc - 1.0}] [above $yRow0 0] [expr {$xc + 1.0}] [expr {[cgLevel 0] + $trackWidth}]
}
rect metal3 [expr {-$biasColumn - 1.0}] [tailLevel 4] [expr {-$biasColumn + 1.0}] \
    [expr {[lindex $gateTracks(A) 0] + $trackWidth}]
rect metal3 [expr {$biasColumn - 1.0}] [tailLevel 3] [expr {$biasColumn + 1.0}] [expr {[cgLevel 1] + $trackWidth}]

# Ports
pin vss metal1 [expr {-$ringOuter + 0.5}] [expr {$arrayBottom + 0.5}]
# The X current must enter at the plates: through a riser, its drop would
# reach the quad bases and upset the ohmic balance
pin bp metal4 -$column(bp) [expr {($bpPlateLow + $bpPlateHigh) / 2.0}]
pin bn metal4 -$column(bn) [expr {($bnPlateLow + $bnPlateHigh) / 2.0}]
foreach net {bpa bna bpb bnb} {
    pin $net metal3 [lindex $baseColumn($net) 0] [expr {$trimTop - 1.0}]
}
pin outp metal3 -$column(outp) [expr {[above $quadY0 0] + 1.0}]
pin outn metal3 -$column(outn) [expr {[above $quadY0 0] + 1.0}]
pin vdd metal3 -$column(vdd) [expr {[below $diodeY 0] + 1.0}]

# Write
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
