* stab_x: loop gain and phase margin of the X loop, broken at og_p/og_n (xota -> xvi), differential
* Tian probe in the bench (never inside a cell); measured at idle and with the
* product at full scale (Vx = +-0.5 V, Vy = +0.5 V), outputs loaded as in every bench.
.include benches/fixture.spice
.include benches/loops.spice
.param u=1
.csparam full_scale=1
* differential probe: p side +, n side reversed; the other loops stay closed
vip  ogp_l ogp_d dc 0 ac {u}
iip  0 ogp_l dc 0 ac {1-u}
vin  ogn_l ogn_d dc 0 ac {-u}
iin  0 ogn_l dc 0 ac {u-1}
vc1  cmc_l cmc_d 0
vc2  ltg_l ltg_d 0
vc3  pg_l pg_d 0
bvn  vn 0 v = (v(ogp_l) - v(ogn_l))/2
bin  in 0 v = (i(vip) - i(vin))/2
.include benches/loopgain.spice
.end
