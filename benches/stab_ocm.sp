* stab_ocm: loop gain and phase margin of the output common-mode loop, broken at ltg (ocmfb -> the load-top PMOS)
* Tian probe in the bench (never inside a cell); measured at idle and with the
* product at full scale (Vx = +-0.5 V, Vy = +0.5 V), outputs loaded as in every bench.
.include benches/fixture.spice
.include benches/loops.spice
.param u=1
.csparam full_scale=1
vi   ltg_l ltg_d dc 0 ac {u}
ii   0 ltg_l dc 0 ac {1-u}
vc0  ogp_l ogp_d 0
vc1  ogn_l ogn_d 0
vc2  cmc_l cmc_d 0
vc3  pg_l pg_d 0
bvn  vn 0 v = v(ltg_l)
bin  in 0 v = i(vi)
.include benches/loopgain.spice
.end
