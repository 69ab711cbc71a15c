core block bench: output CM loop phase margin (broken at ltg) and Y bandwidth
* ocmfb and the core joined in the bench, with a Tian probe on ltg:
*   vi  in series between ocmfb's output (ltgo) and the quad's gate (ltg),
*   ii  into ltg.  Run 1 drives vi, run 2 drives ii; T from both (Tian).
* Run 3: Y small signal with Vx = +0.4 V (x = 0.64 DC), Vy = 0.
.include spice/core.spice
.param xa=0.64 ix=300u
vdd vdd 0 {vdd}
xc  vdd 0 bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
xo  vdd 0 cm ltgo iocm ocmfb
vi  ltg ltgo dc 0 ac 1
ii  0 ltg dc 0 ac 0
iby vdd iby 100u
ioc vdd iocm 50u
* X sinks fade out as their node falls to 0 V, so the operating point
* search never drives the diodes backwards; ideal at the operating point.
bbp bp 0 i = ix*(1+xa)*tanh(max(v(bp),0)/0.1)
bbn bn 0 i = ix*(1-xa)*tanh(max(v(bn),0)/0.1)
vyc yc 0 {vdd-1.2}
vyp yp0 yc dc 0 ac 0
vyn yc yn0 dc 0 ac 0
ryp yp0 yp 50
ryn yn0 yn 50
* output loads: the sign-off benches' fixture (1 pF and an npn follower),
* the follower fed from vdd outside the core's current probe
.include benches/fixture.spice
xlp outp vdd 0 outload
xln outn vdd 0 outload
* Starting guesses for the HBT operating point.
.nodeset v(bp)={vdd-0.79} v(bn)={vdd-0.75} v(xc.ep)={vdd-1.55} v(xc.en)={vdd-1.55}
.nodeset v(outp)={vdd-0.7} v(outn)={vdd-0.7} v(cm)={vdd-0.7} v(xc.xq.lt)={vdd-0.48}
.nodeset v(xc.xyg.ye_p)={vdd-1.98} v(xc.xyg.ye_n)={vdd-1.98} v(xc.xyg.cp)={vdd-1.0} v(xc.xyg.cn)={vdd-1.0}
.control
save v(ltg) i(vi) v(outp) v(outn) v(cm)
op
let ocm = v(cm)
echo "op_out_cm_v = $&ocm"
ac dec 40 1k 10g
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1k 10g
alter @ii[acmag] = 0
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = 0.5
ac dec 40 1k 10g
setplot ac2
let vb1 = ac1.v(ltg)
let iab1 = -ac1.i(vi)
let v2 = v(ltg)
let u = v2*iab1/(vb1*vb1)
let hh = 1 + u - 1/vb1
let tl = -hh/(1 + u)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let tdc = tdb[0]
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pm = 180 + phu
let ugfm = ugf/1e6
echo "ocm_loop_dc_db = $&tdc"
echo "ocm_pm_deg = $&pm"
echo "ocm_ugf_mhz = $&ugfm"
setplot ac3
let g = db(v(outp) - v(outn))
let g3 = g - g[0] + 3
let gy = g[0]
meas ac ybw when g3=0 fall=1
let ybwm = ybw/1e6
echo "y_gain_db = $&gy"
echo "y_bw_mhz = $&ybwm"
.endc
.end
