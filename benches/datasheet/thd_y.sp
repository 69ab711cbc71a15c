* thd_y: Y-port THD against level
.include spice/phoquad.spice
.include benches/fixture.spice
.param vx=0.4 ay=0.2 xcm=0.9 ycm=1.2
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vxp  xps 0 pwl(0 0 1u {xcm+vx/2})
vxn  xns 0 pwl(0 0 1u {xcm-vx/2})
rxp  xps xp 50
rxn  xns xn 50
vyc  yc 0 pwl(0 0 1u {vdd-ycm})
vyp  yps yc sin(0 {ay} 10meg)
vyn  yns yc sin(0 {-ay} 10meg)
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn)
.control
set wr_singlescale
* five levels only: each takes about 6.5 minutes at y_thd's 0.1 ns step
foreach n 2 4 6 8 10
  let a = 0.025*$n
  alterparam ay = $&a
  reset
  tran 0.1n 5u 4.9u 0.1n uic
  let vo = v(outp) - v(outn)
  linearize vo
  wrdata thd_y_$n vo
  let amp = (vecmax(vo) - vecmin(vo))/2
  echo "out_amp_v_$n = $&amp"
end
.endc
.end
