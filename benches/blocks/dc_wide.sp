* dc_wide: npn junction voltages over the DC grid widened to 1.5x full scale
* Vx and Vy each step -0.75 ... 0.75 V in 0.25 V steps (49 points), driven as
* in dc_grid.  Past Vx = Ix Rx = 0.625 V one X follower is cut off, which is
* the overload this grid is meant to show.  The post script
* (tools/vce.tcl -points 49) reads the show q tables.
.include spice/phoquad.spice
.include benches/fixture.spice
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2

* differential drive
vxd  dx 0 0
vyd  dy 0 0
vxc  xc 0 0.9
vyc  yc 0 {vdd-1.2}
exp  xps xc dx 0 0.5
exn  xns xc dx 0 -0.5
eyp  yps yc dy 0 0.5
eyn  yns yc dy 0 -0.5
rxp  xps xp 50
rxn  xns xn 50
ryp  yps yp 50
ryn  yns yn 50

xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload

.control
set num_threads=1
foreach vx -0.75 -0.5 -0.25 0 0.25 0.5 0.75
  foreach vy -0.75 -0.5 -0.25 0 0.25 0.5 0.75
    alter vxd dc = $vx
    alter vyd dc = $vy
    op
    let vo = v(outp) - v(outn)
    echo "grid vx=$vx vy=$vy vout=$&vo"
    echo "gridpoint vx=$vx vy=$vy"
    show q : vbe vbc
  end
end
.endc
.end
