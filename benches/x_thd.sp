* x_thd: X-port THD, Vx a 1 MHz 0.8 Vpp differential sine, Vy at +0.4 V DC
* Each input is driven from its common mode through 50 ohm a side.  The
* fourier table of v(outp,outn) over the last of eight periods is read by
* tools/thd.tcl (the bench's post script), which prints thd_dbc.
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param vy=0.4 ax=0.2 xcm=0.9 ycm=1.2
* the supplies ramp up from 0 V in 1 us and the run starts from all nodes at
* 0 V (uic): under the kit's npn mismatch models the operating-point search
* fails in the predistortion pair
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
* X: xcm (0.9 V) common mode, +-0.2 V a side (0.4 V amplitude differential)
vxp  xps 0 dc {xcm} sin({xcm} {ax} 1meg)
vxn  xns 0 dc {xcm} sin({xcm} {-ax} 1meg)
rxp  xps xp 50
rxn  xns xn 50
* Y: vdd - ycm (1.2 V) common mode, +0.4 V differential
vyp  yps 0 pwl(0 0 1u {vdd-ycm+vy/2})
vyn  yns 0 pwl(0 0 1u {vdd-ycm-vy/2})
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn)
.control
tran 10n 8u 0 10n uic
let vo = v(outp) - v(outn)
fourier 1e6 vo
.endc
.end
