* noise: output dynamic range over 20 MHz, Vx at +0.4 V, Vy at 0 (stretch row)
* .noise of v(outp,outn) from 1 kHz to 20 MHz (ngspice's default sparse
* solver: KLU breaks .noise); dr_db = 20*log10(full-scale output rms over the
* integrated output noise), full scale 0.25 V peak differential.
.include spice/phoquad.spice
.include benches/fixture.spice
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
xdut vdd 0 vref xp xn yp yn outp outn phoquad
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
