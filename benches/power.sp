* power: supply power at idle (Vx = Vy = 0), averaged over a transient after
* settling.  The output followers run from the bench's own supply vdl and
* are not counted.
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param xcm=0.9 ycm=1.2
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2
vxp  xps 0 {xcm}
vxn  xns 0 {xcm}
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 {vdd-ycm}
vyn  yns 0 {vdd-ycm}
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save i(vdd) i(vref) v(vdd)
.control
tran 10n 3u 0 10n
meas tran idd avg i(vdd) from=2u to=3u
meas tran vsup avg v(vdd) from=2u to=3u
let p = -idd*vsup*1e3
let ima = -idd*1e3
echo "idd_ma = $&ima"
echo "power_mw = $&p"
.endc
.end
