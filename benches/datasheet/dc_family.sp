* dc_family: the DC transfer family for the datasheet, Vout against Vx from
* -0.75 to 0.75 V (150 % of full scale) at Vy = -0.5, -0.25, 0, 0.25 and
* 0.5 V.  Each input is driven from its common mode through 50 ohm a side.
* One run a Vy, from all nodes at 0 V with the supplies ramping in 1 us: Vx
* holds -0.75 V to 6 us, then ramps to 0.75 V by 26 us (75 mV/us, slow beside
* the X path's 4 ns), so the output follows its DC transfer.  Writes
* dc_family_<n> (Vx, Vout over the ramp; n = 1 ... 5 for Vy = -0.5 ...
* 0.5 V) in the run folder for scripts/plots.tcl.  A DC sweep of the core's
* extracted netlist loses its operating point after the first Vy, and the
* kit's npn mismatch models defeat it too (dc_grid's staircase).
* Prints vout_at_vx_max_v_<n>, the output at the ramp's end (Vx = 0.75 V).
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
xdut vdd 0 vref xp xn yp yn outp outn phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn) v(dx)
.control
set wr_singlescale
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
