* plain_quad: the X-port THD of a plain quad, without the predistortion
* Same bias, Y transconductor, quad, loads and Vy = +0.4 V as x_thd, but the
* quad's bases are driven by a plain differential voltage on top of the
* diodes' idle level: the predistortion pair is fed Ix from the bench with no
* signal, and a sine in series with each base of amplitude 2*VT/(Ix*Rx)
* times the X drive (0.4 V * 0.052 V / 0.625 V = 33 mV differential at 27 C),
* which gives the same small-signal K.  The fourier table of v(outp,outn) is read by
* tools/thd.tcl, which prints thd_dbc: the weakness that predistortion mends.
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param vy=0.4 ix=300u ycm=1.2
* the supplies and inputs ramp up from 0 V in 1 us and the run starts from all
* nodes at 0 V (uic): at fast_cold the operating-point search fails in the
* predistortion diodes (gmin and source stepping both give up)
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vyp  yps 0 pwl(0 0 1u {vdd-ycm+vy/2})
vyn  yns 0 pwl(0 0 1u {vdd-ycm-vy/2})
ryp  yps yp 50
ryn  yns yn 50
* the multiplier's own bias, predistortion pair, Y transconductor, quad and
* output CM loop, as in spice/core.spice but with the quad's bases apart
xbias  vdd 0 ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd 0 vref fb pg ibamp biasamp
xpd    vdd 0 bpd bnd predist
xygm   vdd 0 yp yn ep en iby ygm
xquad  vdd 0 ltg bp bn bpa bna bpb bnb ep en outp outn cm quad
xocm   vdd 0 cm ltg iocm ocmfb
* the bench in place of the X transconductor: Ix of idle current in each
* diode and the plain drive in series with the bases, 0.4 V * 2*VT/(Ix*Rx)
* differential at the corner's temperature
* (the sinks fade out as their node nears 0 V, so that while the supply ramps
* up from 0 V they can't drive the diodes backwards; at the diodes' level,
* about 2.5 V, they are exactly Ix)
bxp  bpd 0 i = {ix}*tanh(max(v(bpd), 0)/0.2)
bxn  bnd 0 i = {ix}*tanh(max(v(bnd), 0)/0.2)
bsp  bp bpd v = 0.2*2*8.617e-5*(temper+273.15)/0.625*sin(2*3.14159265358979*1e6*time)
bsn  bn bnd v = -0.2*2*8.617e-5*(temper+273.15)/0.625*sin(2*3.14159265358979*1e6*time)
* the bias currents that the X transconductor would take land in resistors
rlx  ibx 0 8k
rlo  iota 0 16k
rlc  ixcm 0 32k
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn)
.control
tran 1n 6u 0 1n uic
let vo = v(outp) - v(outn)
fourier 1e6 vo
.endc
.end
