* startup: from all nodes at 0 V, vdd ramps in 1 us; two copies of the
* multiplier share the supply: xa gets vref with the supply, xb 5 us late.
* settle_us is the worst time, from the later of supply and reference, until
* the reference current (seen as v(fb) = Iref*Rref) and the output common mode
* hold within 1% of their final values.
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param xcm=0.9 ycm=1.2
vdd   vdd 0 pwl(0 0 1u {vdd})
vdl   vdl 0 pwl(0 0 1u {vdd})
vrefa vrefa 0 pwl(0 0 1u 1.2)
vrefb vrefb 0 pwl(0 0 5u 0 6u 1.2)
* inputs follow the supply to their common modes, at zero differential
bxc   xc 0 v = {xcm}*min(time/1u, 1)
byc   yc 0 v = max(v(vdd)-{ycm}, 0)
rxpa  xc xpa 50
rxna  xc xna 50
rypa  yc ypa 50
ryna  yc yna 50
rxpb  xc xpb 50
rxnb  xc xnb 50
rypb  yc ypb 50
rynb  yc ynb 50
xa    vdd 0 vrefa xpa xna ypa yna outpa outna 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xb    vdd 0 vrefb xpb xnb ypb ynb outpb outnb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlpa  outpa vdl 0 outload
xlna  outna vdl 0 outload
xlpb  outpb vdl 0 outload
xlnb  outnb vdl 0 outload
.save v(xa.fb) v(xb.fb) v(outpa) v(outna) v(outpb) v(outnb)
.control
* the window ends 21 us after the late reference, so that a settling time
* past the 20 us limit still shows
tran 50n 27u 0 50n uic
let fa = v(xa.fb)
let fb = v(xb.fb)
let ca = (v(outpa) + v(outna))/2
let cb = (v(outpb) + v(outnb))/2
let n = length(time) - 1
let fa_end = fa[$&n]
let fb_end = fb[$&n]
let ca_end = ca[$&n]
let cb_end = cb[$&n]
echo "fb_final_v = $&fa_end"
echo "outcm_final_v = $&ca_end"
* the last time each is more than 1% from its final value, less its start
* (the later of the supply ramp and the reference); never out of band is 0
let s1 = vecmax((abs(fa - fa_end) gt 0.01*abs(fa_end)) * time)*1e6 - 1
let s2 = vecmax((abs(ca - ca_end) gt 0.01*abs(ca_end)) * time)*1e6 - 1
let s3 = vecmax((abs(fb - fb_end) gt 0.01*abs(fb_end)) * time)*1e6 - 6
let s4 = vecmax((abs(cb - cb_end) gt 0.01*abs(cb_end)) * time)*1e6 - 6
echo "settle_ref_early_us = $&s1"
echo "settle_cm_early_us = $&s2"
echo "settle_ref_late_us = $&s3"
echo "settle_cm_late_us = $&s4"
let worst = s1
if s2 > worst
  let worst = s2
end
if s3 > worst
  let worst = s3
end
if s4 > worst
  let worst = s4
end
if worst < 0
  let worst = 0
end
echo "settle_us = $&worst"
.endc
.end
