# phoquad core layout, drawn in Magic batch mode; writes build/layout/core.gds

# Sizes from the schematics
set rlLength 18.58
set rlWidth  6
set rcLength 97.04
set rcWidth  0.5
set ryLength 18.02
set ryWidth  2
set rtLength 34.41
set rtWidth  3
set mtWidth  56
set mtLength 1.4
set mtFingers 4
set mltWidth 384
set mltLength 0.5
set mltFingers 32

# Floorplan
set npnPitch   6.7      ;# npn13G2 cells abut
set rowPitch   15.0     ;# a row, four tracks and a tie stripe
set trackWidth 0.8
set wideSpace  0.6      ;# beside every wide line, so no run length matters
set riserWidth 2.0
set plateWidth 4.0      ;# diode emitter plates, about 0.05 ohm a square in metal3 and metal4
set foldHeight 60.0     ;# band kept for the Y fold mirrors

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
set rtCell  [device rppd w $rtWidth l $rtLength bar 0 guard 0 nx 9]
set mtCell  [device sg13_hv_nmos w [expr {$mtWidth / double($mtFingers)}] l $mtLength nf $mtFingers guard 0 viagate 0 botc 0]
set mltCell [device sg13_hv_pmos w [expr {$mltWidth / double($mltFingers)}] l $mltLength nf $mltFingers guard 0 viagate 0 botc 0]

load core
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Quad and predistortion diodes
#
# Four quad rows of eight units about x = 0, then the diode row of twelve.
# Rows hold one emitter net each (ep, en, en, ep); units alternate ABBAABBA
# so that Q1..Q4 share one centroid.  Collector tracks run above each row
# (outp nearest), base tracks below (bp nearest).
# ---------------------------------------------------------------------------

set quadY0 0.0
set diodeY [expr {$quadY0 + 4 * $rowPitch}]
set quadRows {{Q1 Q2} {Q4 Q3} {Q3 Q4} {Q2 Q1}}
array set collectorOf {Q1 outp Q2 outn Q3 outp Q4 outn}
array set baseOf      {Q1 bp   Q2 bn   Q3 bn   Q4 bp}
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

set quadXs {}
for {set c 0} {$c < 8} {incr c} { lappend quadXs [unitX $c 8] }

for {set r 0} {$r < 4} {incr r} {
    set y [expr {$quadY0 + $r * $rowPitch}]
    lassign [lindex $quadRows $r] devA devB
    foreach x $quadXs kind $abba {
        set dev [expr {$kind eq "A" ? $devA : $devB}]
        npn $x $y
        collectorTo $x $y [above $y [expr {$collectorOf($dev) eq "outp" ? 0 : 1}]]
        baseTo $x $y [below $y [expr {$baseOf($dev) eq "bp" ? 0 : 1}]]
    }
    emitterBar $quadXs $y

    dummy [unitX -1 8] $y -$ringInner
    dummy [unitX 8 8] $y $ringInner

    busTrack outp [above $y 0]
    busTrack outn [above $y 1]
    busTrack bp [below $y 0]
    busTrack bn [below $y 1]
}

# Quad emitters: metal5 straps join the rows of each net and run down
# towards the fold below.  ep takes the even gaps, en the odd ones.
set strapBottom [expr {$quadY0 - 10.0}]
for {set g 0} {$g < 7} {incr g} {
    set xg [expr {[lindex $quadXs $g] + $npnPitch / 2.0}]
    if {$g % 2 == 0} {
        set net ep
        set rows {0 3}
    } else {
        set net en
        set rows {1 2}
    }
    set yTop [expr {$quadY0 + [lindex $rows 1] * $rowPitch + 0.77}]
    rect metal5 [expr {$xg - 1.0}] $strapBottom [expr {$xg + 1.0}] $yTop
    foreach r $rows {
        set y [expr {$quadY0 + $r * $rowPitch}]
        via45 [expr {$xg - 0.6}] [expr {$y - 0.6}] [expr {$xg + 0.6}] [expr {$y + 0.6}]
    }
    set strapX($net) $xg
}

# Diode row: bases and collectors at vdd, emitters up to the bp plate or
# down to the bn plate.  Both plates are tapped at both ends, where the
# quad's base risers meet them, so the bases see the diodes' mean emitter.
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
    baseTo $x $diodeY [below $diodeY 0]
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

# Diode vdd tracks, out to the vdd risers
set xv [expr {$column(vdd) + $riserWidth / 2.0}]
foreach y [list [above $diodeY 0] [below $diodeY 0]] {
    track $y -$xv $xv
    foreach side {-1 1} {
        set xc [expr {$side * $column(vdd)}]
        landM3 [expr {$xc - $riserWidth / 2.0}] [expr {$xc + $riserWidth / 2.0}] $y
    }
}

# Substrate ties: one stripe in every channel and a ring round the array
set arrayBottom [expr {[below $quadY0 1] - 1.6}]
set arrayTop    [expr {[tieLevel $diodeY] + 1.0}]
for {set r -1} {$r <= 4} {incr r} {
    set yt [expr {$r < 0 ? $arrayBottom : [tieLevel [expr {$quadY0 + $r * $rowPitch}]]}]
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
pin lt metal3 $xLt [expr {$yRlp + 3.0}]

# Gates joined in metal1 above the fingers
rect metal1 [expr {-$mltHalf + 0.21}] [expr {$yMlt + 6.045}] [expr {$mltHalf - 0.21}] [expr {$yMlt + 6.8}]
pin ltg metal1 0 [expr {$yMlt + 6.5}]
set vddTop $sourceHigh

# ---------------------------------------------------------------------------
# Y fold
#
# The band between the quad and the Y block is kept for the fold mirrors.
# ep and en reach down into it on metal5; cp and cn come up into it on
# their metal3 risers.
# ---------------------------------------------------------------------------

set foldTop    $strapBottom
set foldBottom [expr {$foldTop - $foldHeight}]

# ---------------------------------------------------------------------------
# Y pair: XQYP left of Ry, XQYN mirrored right of it, five rows of five
# ---------------------------------------------------------------------------

set ryHalfGap 3.0
set yRowTop [expr {$foldBottom - 8.5}]
set yRow0   [expr {$yRowTop - 4 * $rowPitch}]
proc xP {c} { return [expr {-$::ryHalfGap - 3.35 - (4 - $c) * $::npnPitch}] }
proc xN {c} { return [expr {$::ryHalfGap + 3.35 + $c * $::npnPitch}] }

set yEdge [expr {-[xP -1] + 3.35 + 1.0}]
set yColumn(c) [expr {$yEdge + $riserWidth / 2.0}]
set yColumn(b) [expr {$yColumn(c) + $riserWidth + $wideSpace}]
set yRingInner [expr {$yColumn(b) + $riserWidth / 2.0 + 1.2}]
set yRingOuter [expr {$yRingInner + 1.0}]

set pXs {}
set nXs {}
for {set c 0} {$c < 5} {incr c} {
    lappend pXs [xP $c]
    lappend nXs [xN $c]
}

# Half-row track, landed on the riser of its side
proc halfTrack {side column y} {
    set xo [expr {$side * ($column + $::riserWidth / 2.0)}]
    track $y $xo [expr {$side * 5.0}]
    set xc [expr {$side * $column}]
    landM3 [expr {$xc - $::riserWidth / 2.0}] [expr {$xc + $::riserWidth / 2.0}] $y
}

for {set r 0} {$r < 5} {incr r} {
    set y [expr {$yRow0 + $r * $rowPitch}]
    foreach x [concat $pXs $nXs] {
        npn $x $y
        collectorTo $x $y [above $y 0]
        baseTo $x $y [below $y 0]
    }
    emitterBar $pXs $y
    emitterBar $nXs $y
    dummy [xP -1] $y -$yRingInner
    dummy [xN 5] $y $yRingInner
    foreach side {-1 1} {
        halfTrack $side $yColumn(c) [above $y 0]
        halfTrack $side $yColumn(b) [below $y 0]
    }
}

# Emitter straps: ye_p on metal4 over the P half, ye_n on metal5 over the N half
set xStrapP [expr {[xP 3] + $npnPitch / 2.0}]
set xStrapN [expr {-$xStrapP}]
set yBarTop [expr {$yRowTop + 0.77}]
for {set r 0} {$r < 5} {incr r} {
    set y [expr {$yRow0 + $r * $rowPitch}]
    via45 [expr {$xStrapN - 0.6}] [expr {$y - 0.6}] [expr {$xStrapN + 0.6}] [expr {$y + 0.6}]
}

# Ry between the halves, centred on the middle row; its ends reach the
# straps on metal3
set yRy [expr {$yRow0 + 2 * $rowPitch}]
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
    set yt [expr {$r < 0 ? $yBlockBottom : [tieLevel [expr {$yRow0 + $r * $rowPitch}]]}]
    ptap -$yRingOuter $yt -2.6 [expr {$yt + 1.0}]
    ptap 2.6 $yt $yRingOuter [expr {$yt + 1.0}]
}
ptap -$yRingOuter $yBlockBottom -$yRingInner $yBlockTop
ptap $yRingInner $yBlockBottom $yRingOuter $yBlockTop

# Collector and base risers; cp and cn go on up into the fold band
foreach side {-1 1} {
    set xc [expr {$side * $yColumn(c)}]
    rect metal3 [expr {$xc - 1.0}] [expr {[above $yRow0 0]}] [expr {$xc + 1.0}] $foldBottom
    set xb [expr {$side * $yColumn(b)}]
    rect metal3 [expr {$xb - 1.0}] [below $yRow0 0] [expr {$xb + 1.0}] [expr {[below $yRowTop 0] + $trackWidth}]
}
pin cp metal3 -$yColumn(c) [expr {$foldBottom - 1.0}]
pin cn metal3 $yColumn(c) [expr {$foldBottom - 1.0}]
pin yp metal3 -$yColumn(b) [expr {[below $yRow0 0] + 0.4}]
pin yn metal3 $yColumn(b) [expr {[below $yRow0 0] + 0.4}]

# ---------------------------------------------------------------------------
# Tail sinks XMTP/XMTN with XMB0 in the middle, ABBA about it, and their
# rppd in the same order below
# ---------------------------------------------------------------------------

set tailOrder {P N N P B P N N P}
set mosPitch 7.96     ;# the cells abut, so their thick-oxide markers merge
set yMos [expr {$yBlockBottom - 21.5}]
set tieMos [expr {$yMos - 9.0}]
proc mosX {i} { return [expr {($i - 4) * $::mosPitch}] }
proc tailLevel {k} { return [expr {$::yMos + 8.4 + 1.4 * $k}] }
proc sourceLevel {k} { return [expr {$::yMos - 10.4 - 1.4 * $k}] }
set tailDrain {P 1 N 2 B 0}
set tailSource {P 0 N 1 B 2}

set xTail [expr {[mosX 8] + 4.5}]
track [tailLevel 0] -$xTail $xTail
rect metal4 -$xTail [tailLevel 1] $xTail [expr {[tailLevel 1] + $trackWidth}]
rect metal5 -$xTail [tailLevel 2] $xTail [expr {[tailLevel 2] + $trackWidth}]
for {set k 0} {$k < 3} {incr k} { track [sourceLevel $k] -$xTail $xTail }

# Straps down from the Y block onto their tracks
rect metal4 [expr {$xStrapP - 1.0}] [tailLevel 1] [expr {$xStrapP + 1.0}] $yBarTop
rect metal5 [expr {$xStrapN - 1.0}] [tailLevel 2] [expr {$xStrapN + 1.0}] $yBarTop

foreach kind $tailOrder i {0 1 2 3 4 5 6 7 8} {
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
        B { landM3 [expr {$x - 0.8}] [expr {$x + 0.8}] $level }
        P { via34 [expr {$x - 0.7}] [expr {$level + 0.1}] [expr {$x + 0.7}] [expr {$level + 0.7}] }
        N {
            rect metal4 [expr {$x - 0.8}] $level [expr {$x + 0.8}] [expr {$level + $trackWidth}]
            via34 [expr {$x - 0.7}] [expr {$level + 0.1}] [expr {$x - 0.1}] [expr {$level + 0.7}]
            via45 [expr {$x + 0.1}] [expr {$level + 0.1}] [expr {$x + 0.7}] [expr {$level + 0.7}]
        }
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
set yRt [expr {[sourceLevel 2] - 1.0 - $rtLength / 2.0 - 0.425}]
place $rtCell 0 $yRt
set rtPad [expr {$rtLength / 2.0 + 0.055}]
set rtHalf [expr {$rtWidth / 2.0 - 0.07}]
set tieRt [expr {$yRt - $rtLength / 2.0 - 0.61 - 2.5}]
foreach kind $tailOrder i {0 1 2 3 4 5 6 7 8} {
    set x [expr {($i - 4) * $rtPitch}]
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
riser bn   $riserBottom $bnPlateHigh
riser bp   $riserBottom $bpPlateHigh
riser outn [above $quadY0 0] $outnTop
riser outp [above $quadY0 0] $outpTop
riser vdd  [below $diodeY 0] $vddTop

# Ports
pin vss metal1 [expr {-$ringOuter + 0.5}] [expr {$arrayBottom + 0.5}]
# The X current must enter at the plates: through a riser, its drop would
# reach the quad bases and upset the ohmic balance
pin bp metal4 -$column(bp) [expr {($bpPlateLow + $bpPlateHigh) / 2.0}]
pin bn metal4 -$column(bn) [expr {($bnPlateLow + $bnPlateHigh) / 2.0}]
pin outp metal3 -$column(outp) [expr {[above $quadY0 0] + 1.0}]
pin outn metal3 -$column(outn) [expr {[above $quadY0 0] + 1.0}]
pin vdd metal3 -$column(vdd) [expr {[below $diodeY 0] + 1.0}]
pin ep metal5 $strapX(ep) [expr {$strapBottom + 0.5}]
pin en metal5 $strapX(en) [expr {$strapBottom + 0.5}]

# Write
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
