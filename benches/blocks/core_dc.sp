core block bench: K, output common mode, npn VCE/VCB and supply current (DC steps)
* The X transconductor stands in as ideal sinks pulling Ix(1 +- x) from bp/bn,
* x = Vx/(Ix Rx) with Ix Rx = 0.625 V; bias as ideal iby/iocm sources.
* The Y-referred offset takes the part of the output odd in Vx, as X feedthrough does.
* Steps of 2 us (the HBT operating point is taken from a transient):
*   0 idle, then (Vx,Vy) = (+.4, 0) and (-.4, 0) for the Y-referred offset
*   1..4 (Vx,Vy) = (+.25,+.25) (+.25,-.25) (-.25,+.25) (-.25,-.25)
*   5..8 full scale (+-.5, +-.5)
.include spice/core.spice
.param ix=300u ixrx=0.625
vdd vdd 0 pwl(0 0 1u {vdd})
vc  vdd vddc 0
xc  vddc 0 bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
xo  vddc 0 cm ltg iocm ocmfb
iby vdd iby pwl(0 0 1u 100u)
ioc vdd iocm pwl(0 0 1u 50u)
* Vx and Vy step sequences (V), ramps of 50 ns between 2 us steps
vvx vx 0 pwl(0 0 2u 0 2.05u 0.4 3u 0.4 3.05u -0.4 4u -0.4 4.05u 0.25 6u 0.25 6.05u 0.25 8u 0.25 8.05u -0.25 10u -0.25 10.05u -0.25
+ 12u -0.25 12.05u 0.5 14u 0.5 14.05u 0.5 16u 0.5 16.05u -0.5 18u -0.5 18.05u -0.5)
vvy vy 0 pwl(0 0 4u 0 4.05u 0.25 6u 0.25 6.05u -0.25 8u -0.25 8.05u 0.25 10u 0.25 10.05u -0.25
+ 12u -0.25 12.05u 0.5 14u 0.5 14.05u -0.5 16u -0.5 16.05u 0.5 18u 0.5 18.05u -0.5)
bbp bp 0 i = ix*min(time/1u, 1)*(1 + v(vx)/ixrx)
bbn bn 0 i = ix*min(time/1u, 1)*(1 - v(vx)/ixrx)
vyc yc 0 pwl(0 0 1u {vdd-1.2})
byp yp0 yc v = 0.5*v(vy)
byn yc yn0 v = 0.5*v(vy)
ryp yp0 yp 50
ryn yn0 yn 50
* output loads: the sign-off benches' fixture (1 pF and an npn follower),
* the follower fed from vdd outside the core's current probe
.include benches/fixture.spice
xlp outp vdd 0 outload
xln outn vdd 0 outload
.control
save v(outp) v(outn) v(cm) v(bp) v(bn) v(yp) v(yn) v(xc.ep) v(xc.en) v(xc.xyg.cp) v(xc.xyg.cn)
+ v(xc.xyg.ye_p) v(xc.xyg.ye_n) v(xlp.c) v(xln.c) v(xlp.e) v(xln.e) v(vddc) i(vc)
tran 5n 18u 0 5n
let vo = v(outp) - v(outn)
* VCE of every npn: diodes (VBE), quad (4), Y pair (2), bench followers (2)
let vq1 = v(outp) - v(xc.ep)
let vq2 = v(outn) - v(xc.ep)
let vq3 = v(outp) - v(xc.en)
let vq4 = v(outn) - v(xc.en)
let vyp = v(xc.xyg.cp) - v(xc.xyg.ye_p)
let vyn = v(xc.xyg.cn) - v(xc.xyg.ye_n)
let vdp = v(vddc) - v(bp)
let vdn = v(vddc) - v(bn)
let vfp = v(xlp.c) - v(xlp.e)
let vfn = v(xln.c) - v(xln.e)
let cb1 = v(outp) - v(bp)
let cb2 = v(outn) - v(bn)
let cb3 = v(outp) - v(bn)
let cb4 = v(outn) - v(bp)
let cb5 = v(xc.xyg.cp) - v(yp)
let cb6 = v(xc.xyg.cn) - v(yn)
let sel = time gt 3u
let vcemax = maximum(sel*max(max(max(vq1,vq2),max(vq3,vq4)),max(max(vyp,vyn),max(vdp,vdn))))
let vcef = maximum(sel*max(vfp,vfn))
let vcbq = minimum(sel*min(min(cb1,cb2),min(cb3,cb4)) + (1-sel)*10)
let vcby = minimum(sel*min(cb5,cb6) + (1-sel)*10)
meas tran v0 avg vo from=2.5u to=3u
meas tran v0m avg vo from=3.5u to=4u
meas tran vidle avg vo from=1.5u to=2u
meas tran vpp avg vo from=5.5u to=6u
meas tran vpm avg vo from=7.5u to=8u
meas tran vmp avg vo from=9.5u to=10u
meas tran vmm avg vo from=11.5u to=12u
meas tran fpp avg vo from=13.5u to=14u
meas tran fpm avg vo from=15.5u to=16u
meas tran fmp avg vo from=17.5u to=18u
meas tran ocm avg v(cm) from=1.5u to=2u
meas tran ivdd avg i(vc) from=1.5u to=2u
let k = (vpp - vpm - vmp + vmm)/(4*0.25*0.25)
let ofs = vidle*1000
let yofs = 1000*(v0 - v0m)/(2*k*0.4)
let icore = ivdd*1000
let ocm_rel = ocm - v(vddc)[length(v(vddc))-1]
let fsp = fpp/0.25
echo "k_per_v = $&k"
echo "out_cm_v = $&ocm"
echo "out_cm_rel_v = $&ocm_rel"
echo "out_offset_mv = $&ofs"
echo "y_offset_mv = $&yofs"
echo "vce_max_v = $&vcemax"
echo "vce_follower_v = $&vcef"
echo "vcb_quad_min_v = $&vcbq"
echo "vcb_y_min_v = $&vcby"
echo "i_core_ma = $&icore"
echo "fs_gain_rel = $&fsp"
.endc
.end
