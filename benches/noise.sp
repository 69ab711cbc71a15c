* noise: output dynamic range over 20 MHz, Vx at +0.4 V, Vy at 0 (stretch row)
* .noise of v(outp,outn) from 1 kHz to 20 MHz (ngspice's default sparse
* solver: KLU breaks .noise); dr_db = 20*log10(full-scale output rms over the
* integrated output noise), full scale 0.25 V peak differential.
* The core is simulated from its schematic (predist, ygm, quad), not from its
* extracted netlist: .noise needs the sparse solver, which finds no operating
* point for the extracted core at fast_cold, and KLU, which does, has no
* .noise in ngspice 45 (doc/failures.md).  The row is a stretch row, and the
* specification returns only the THD, bandwidth and feedthrough benches to the
* extracted core.
.include spice/xgm.spice
.include benches/fixture.spice
.subckt phoquad_sch vdd vss vref xp xn yp yn outp outn
xbias  vdd vss ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd vss vref fb pg ibamp biasamp
xxgm   vdd vss xp xn bp bn vcmx iota ixcm ibx xgm
xpd    vdd vss bp bn predist
xygm   vdd vss yp yn ep en iby ygm
xquad  vdd vss ltg bp bn ep en outp outn cm quad
xocm   vdd vss cm ltg iocm ocmfb
.ends phoquad_sch
.param xcm=0.9 ycm=1.2
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2
vxp  xps 0 {xcm+0.2}
vxn  xns 0 {xcm-0.2}
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 dc {vdd-ycm} ac 1
vyn  yns 0 {vdd-ycm}
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn phoquad_sch
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.control
noise v(outp,outn) vyp dec 20 1k 20meg 1
setplot noise1
* 20 points a decade from 1 kHz: point 60 is 1 MHz
let n1mn = onoise_spectrum[60]*1e9
let f60 = frequency[60]
echo "onoise_at_hz = $&f60"
echo "onoise_1mhz_nv = $&n1mn"
setplot noise2
let vn = onoise_total
let dr = 20*log10(0.25/sqrt(2)/vn)
let vnu = vn*1e6
echo "onoise_uvrms = $&vnu"
echo "dr_db = $&dr"
.endc
.end
