* dc_family: Vout against Vx at five values of Vy
.include spice/phoquad.spice
.include benches/fixture.spice
.param xcm=0.9 ycm=1.2 vy=0
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vxd  dx 0 pwl(0 0 1u -0.75 6u -0.75 26u 0.75)
vyd  dy 0 pwl(0 0 1u {vy})
vxc  xc 0 pwl(0 0 1u {xcm})
vyc  yc 0 pwl(0 0 1u {vdd-ycm})
exp  xps xc dx 0 0.5
exn  xns xc dx 0 -0.5
eyp  yps yc dy 0 0.5
eyn  yns yc dy 0 -0.5
rxp  xps xp 50
rxn  xns xn 50
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn) v(dx)
.control
set wr_singlescale
* A DC sweep of the extracted core loses its operating point after the first
* Vy, so each Vy gets a transient with Vx ramped at 75 mV/us, slow beside the
* X path's 4 ns.
foreach n 1 2 3 4 5
  let y = 0.25*($n - 3)
  alterparam vy = $&y
  reset
  tran 20n 26u 6u 20n uic
  let vx = v(dx)
  let vo = v(outp) - v(outn)
  wrdata dc_family_$n vx vo
  let vend = vo[length(vo) - 1]
  echo "vout_at_vx_max_v_$n = $&vend"
end
.endc
.end
