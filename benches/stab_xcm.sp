* stab_xcm: loop gain and phase margin of the X common-mode loop, broken at cmc (xcmfb -> xota)
* Tian probe in the bench (never inside a cell); measured at idle and with the
* product at full scale (Vx = +-0.5 V, Vy = +0.5 V), outputs loaded as in every bench.
.include benches/fixture.spice
.include benches/loops.spice
.param u=1
.csparam full_scale=1
vi   cmc_l cmc_d dc 0 ac {u}
ii   0 cmc_l dc 0 ac {1-u}
vc0  ogp_l ogp_d 0
vc1  ogn_l ogn_d 0
vc2  ltg_l ltg_d 0
vc3  pg_l pg_d 0
bvn  vn 0 v = v(cmc_l)
bin  in 0 v = i(vi)
.include benches/loopgain.spice
.end
