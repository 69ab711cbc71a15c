core_ybw: the core's Y-to-output -3 dB bandwidth, x = 0.64 DC, Vy = 0 V DC
* The core stands alone: bench sinks pull Ix(1 +- x) from the diodes, iby and
* iocm are bench sources, ocmfb closes the output common-mode loop as in the
* full circuit, and each output carries the fixture's load.  A 1 V
* differential AC source drives Y through 50 ohm a side from the vdd - 1.2 V
* common mode; bw_mhz is where |v(outp,outn)| falls 3 dB below its 10 kHz value.
.include build/xschem/ocmfb.spice
.include benches/fixture.spice
.param xa=0.64 ix=300u
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
xc  vdd 0 bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
xo  vdd 0 cm ltg iocm ocmfb
iby vdd iby 100u
ioc vdd iocm 50u
* The X sinks fade out as their node falls to 0 V, so the operating point
* search never drives the diodes backwards; they are ideal at the operating point.
bbp bp 0 i = ix*(1+xa)*tanh(max(v(bp),0)/0.1)
bbn bn 0 i = ix*(1-xa)*tanh(max(v(bn),0)/0.1)
vyp yps 0 dc {vdd-1.2} ac 0.5
vyn yns 0 dc {vdd-1.2} ac 0.5 180
ryp yps yp 50
ryn yns yn 50
xlp outp vdl 0 outload
xln outn vdl 0 outload
* Starting guesses for the HBT operating point
.nodeset v(bp)={vdd-0.79} v(bn)={vdd-0.75} v(outp)={vdd-0.7} v(outn)={vdd-0.7} v(cm)={vdd-0.7}
.nodeset v(xc.ep)={vdd-1.55} v(xc.en)={vdd-1.55} v(xc.xq.lt)={vdd-0.48}
.nodeset v(xc.xyg.ye_p)={vdd-1.98} v(xc.xyg.ye_n)={vdd-1.98} v(xc.xyg.cp)={vdd-1.0} v(xc.xyg.cn)={vdd-1.0}
.control
save v(outp) v(outn)
ac dec 40 10k 5g
let g = abs(v(outp) - v(outn))
let g0 = g[0]
echo "gain_lf_v = $&g0"
let gt = g0/sqrt(2)
meas ac f3db when g=$&gt fall=1
let bw = f3db/1e6
echo "bw_mhz = $&bw"
.endc
.end
