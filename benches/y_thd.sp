* y_thd: Y-port THD, Vy a 10 MHz 0.8 Vpp differential sine, Vx at +0.4 V DC
* Each input is driven from its common mode through 50 ohm a side.  The
* fourier table of v(outp,outn) over the last period (after 3 us of settling)
* is read by tools/thd.tcl (the bench's post script), which prints thd_dbc.
.include spice/phoquad.spice
.include benches/fixture.spice
.param vx=0.4 ay=0.2 xcm=0.9 ycm=1.2
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2
* X: xcm (0.9 V) common mode, +0.4 V differential
vxp  xps 0 {xcm+vx/2}
vxn  xns 0 {xcm-vx/2}
rxp  xps xp 50
rxn  xns xn 50
* Y: vdd - ycm (1.2 V) common mode, +-0.2 V a side (0.4 V amplitude differential)
vyp  yps 0 dc {vdd-ycm} sin({vdd-ycm} {ay} 10meg)
vyn  yns 0 dc {vdd-ycm} sin({vdd-ycm} {-ay} 10meg)
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn)
.control
tran 0.1n 3u 0 0.1n
let vo = v(outp) - v(outn)
fourier 10e6 vo
.endc
.end
