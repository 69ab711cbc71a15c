* y_bw: Y-to-output -3 dB bandwidth, Vx at +0.4 V DC, Vy at 0 V DC
* A 1 V differential AC source drives Y (half a side, through 50 ohm from the
* vdd - 1.2 V common mode); bw_mhz is where |v(outp,outn)| falls 3 dB below
* its value at 10 kHz.
.include spice/phoquad.spice
.include benches/fixture.spice
* Convergence aids for the operating point of the core's extracted netlist
* (doc/failures.md): the default sparse solver finds none at fast_cold, and
* KLU with the default gmin none at fast_hot.  KLU with gmin = 1e-11 S (10 pS
* across each junction, against the 1 pS default) found it at every corner
* until the trim DAC's gate filter was changed; then fast_hot failed again.
* At the zero code each DAC unit's drain is held only by its own channel at
* zero current, and rshunt = 1e12 ohm (1 pA/V from every node to ground)
* gives such nodes a path, for the same figure where both converge.
.option klu gmin=1e-11 rshunt=1e12
.param xcm=0.9 ycm=1.2
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2
vxp  xps 0 {xcm+0.2}
vxn  xns 0 {xcm-0.2}
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 dc {vdd-ycm} ac 0.5
vyn  yns 0 dc {vdd-ycm} ac 0.5 180
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.control
ac dec 40 10k 5g
let g = abs(v(outp) - v(outn))
let g0 = g[0]
* the response for the datasheet's plot (scripts/plots.tcl)
set wr_singlescale
wrdata y_bw.txt g
echo "gain_lf_v = $&g0"
let gt = g0/sqrt(2)
meas ac f3db when g=$&gt fall=1
let bw = f3db/1e6
echo "bw_mhz = $&bw"
.endc
.end
