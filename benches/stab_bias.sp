* stab_bias: loop gain and phase margin of the bias loop, broken at pg (biasamp -> the pass device)
* Tian probe in the bench (never inside a cell); the multiplier idles at
* Vx = Vy = 0 with its outputs loaded as in every bench.
.include benches/fixture.spice
.include benches/loops.spice
.param u=1
.csparam full_scale=0
vi   pg_l pg_d dc 0 ac {u}
ii   0 pg_l dc 0 ac {1-u}
vc0  ogp_l ogp_d 0
vc1  ogn_l ogn_d 0
vc2  cmc_l cmc_d 0
vc3  ltg_l ltg_d 0
bvn  vn 0 v = v(pg_l)
bin  in 0 v = i(vi)
.include benches/loopgain.spice
.end
