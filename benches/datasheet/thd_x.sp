* thd_x: X-port THD against level
.include spice/phoquad.spice
.include benches/fixture.spice
.param vy=0.4 ax=0.2 xcm=0.9 ycm=1.2
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vxp  xps 0 dc {xcm} sin({xcm} {ax} 1meg)
vxn  xns 0 dc {xcm} sin({xcm} {-ax} 1meg)
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 pwl(0 0 1u {vdd-ycm+vy/2})
vyn  yns 0 pwl(0 0 1u {vdd-ycm-vy/2})
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn)
.control
set wr_singlescale
foreach n 1 2 3 4 5 6 7 8 9 10
  let a = 0.025*$n
  alterparam ax = $&a
  reset
  tran 1n 8u 7u 1n uic
  let vo = v(outp) - v(outn)
  linearize vo
  wrdata thd_x_$n vo
  let amp = (vecmax(vo) - vecmin(vo))/2
  echo "out_amp_v_$n = $&amp"
end
.endc
.end
