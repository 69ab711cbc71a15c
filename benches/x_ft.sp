* x_ft: X feedthrough, Vy at 0 V, Vx a 1 MHz 0.8 Vpp differential sine
* ft_db = 20*log10(0.25 V / output fundamental): how far the 1 MHz output lies
* below the full-scale product output.  The fundamental comes from correlating
* v(outp,outn) with sin and cos over the sine's second period (3 to 4 us).  The
* mismatch run (fixed seeds) is signoff's; each run is one sample.
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param ax=0.2 xcm=0.9 ycm=1.2
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vxp  xps 0 dc {xcm} sin({xcm} {ax} 1meg 2u)
vxn  xns 0 dc {xcm} sin({xcm} {-ax} 1meg 2u)
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 pwl(0 0 1u {vdd-ycm})
vyn  yns 0 pwl(0 0 1u {vdd-ycm})
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
* correlators (bench arithmetic, not part of the circuit)
bs   cs 0 v = v(outp,outn)*sin(2*3.14159265358979*1e6*time)
bc   cc 0 v = v(outp,outn)*cos(2*3.14159265358979*1e6*time)
.save v(outp) v(outn) v(cs) v(cc)
.control
tran 10n 4u 0 10n uic
meas tran ss integ v(cs) from=3u to=4u
meas tran sc integ v(cc) from=3u to=4u
let vod = v(outp) - v(outn)
meas tran vos avg vod from=3u to=4u
let amp = 2e6*sqrt(ss^2 + sc^2)
let ft = 20*log10(0.25/amp)
let fund = amp*1e3
let vosm = vos*1e3
echo "fund_mv = $&fund"
echo "offset_mv = $&vosm"
echo "ft_db = $&ft"
.endc
.end
