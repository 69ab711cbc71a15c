* x_bw: X-to-output -3 dB bandwidth, Vy at +0.4 V DC, Vx at 0 V DC
* A 1 V differential AC source drives X (half a side, through 50 ohm from the
* 0.9 V common mode); bw_mhz is where |v(outp,outn)| falls 3 dB below its
* value at 10 kHz.
.include spice/phoquad.spice
.include benches/fixture.spice
* Solver: the default sparse solver finds no operating point for the core's
* extracted netlist at fast_cold; KLU found it at every corner until the trim
* DAC's unit arrays became m instances, when tt failed.  As in y_bw, rshunt =
* 1e12 ohm (1 pA/V from every node to ground) gives the off DAC units' drains
* a path, for the same figure where both converge (doc/failures.md).
.option klu rshunt=1e12
.param xcm=0.9 ycm=1.2
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2
vxp  xps 0 dc {xcm} ac 0.5
vxn  xns 0 dc {xcm} ac 0.5 180
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 {vdd-ycm+0.2}
vyn  yns 0 {vdd-ycm-0.2}
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.control
ac dec 40 10k 2g
let g = abs(v(outp) - v(outn))
let g0 = g[0]
* the response for the datasheet's plot (scripts/plots.tcl)
set wr_singlescale
wrdata x_bw.txt g
echo "gain_lf_v = $&g0"
let gt = g0/sqrt(2)
meas ac f3db when g=$&gt fall=1
let bw = f3db/1e6
echo "bw_mhz = $&bw"
.endc
.end
