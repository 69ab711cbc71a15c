* dc_grid: the four-quadrant product over the 5 x 5 full-scale DC grid
* Vx and Vy each step -0.5 ... 0.5 V in 0.25 V steps (differential, through
* 50 ohm a side from their common modes).  Prints
*   k_per_v         K from the four points (+-0.25, +-0.25)
*   product_err_pct worst |Vout - Vx*Vy*1/V| as a share of 0.25 V (offsets included)
*   y_offset_mv     the odd part of Vout over Vx = +-0.5 V at Vy = 0, over K*0.5 V
*   x_offset_mv     likewise over Vy = +-0.5 V at Vx = 0
* and, at each point, the VBIC junction voltages of every npn (show q), from
* which tools/vce.tcl (the post script) prints vce_max_v for the multiplier's npns.
*
* The grid is a staircase in one transient that starts from all nodes at 0 V
* (uic) with the supplies ramping in 1 us, and each point is read 1.8 us after
* its step (the first at 5.8 us).  An operating-point search per point fails
* under the kit's npn mismatch models (gmin, source stepping and the transient
* fallback all give up in the predistortion pair).
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param xcm=0.9 ycm=1.2
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
* differential drive: vxd and vyd are the differential voltages, split a side;
* point k (Vx outer, Vy inner) is held from 4 + 2k us to 6 + 2k us
vxd  dx 0 pwl(0 0 1u -0.5 14u -0.5 14.01u -0.25 24u -0.25 24.01u 0 34u 0
+ 34.01u 0.25 44u 0.25 44.01u 0.5)
vyd  dy 0 pwl(0 0 1u -0.5 6u -0.5 6.01u -0.25 8u -0.25 8.01u 0 10u 0 10.01u 0.25
+ 12u 0.25 12.01u 0.5 14u 0.5 14.01u -0.5 16u -0.5 16.01u -0.25 18u -0.25
+ 18.01u 0 20u 0 20.01u 0.25 22u 0.25 22.01u 0.5 24u 0.5 24.01u -0.5 26u -0.5
+ 26.01u -0.25 28u -0.25 28.01u 0 30u 0 30.01u 0.25 32u 0.25 32.01u 0.5
+ 34u 0.5 34.01u -0.5 36u -0.5 36.01u -0.25 38u -0.25 38.01u 0 40u 0
+ 40.01u 0.25 42u 0.25 42.01u 0.5 44u 0.5 44.01u -0.5 46u -0.5 46.01u -0.25
+ 48u -0.25 48.01u 0 50u 0 50.01u 0.25 52u 0.25 52.01u 0.5)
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
* a PWL corner at every stop time: ngspice's 'stop when time =' can step
* past a time that no source makes a breakpoint, and the points then slip
vbrk brk 0 pwl(0 0 5.8u 0 5.805u 1 5.81u 0 7.8u 0 7.805u 1 7.81u 0
+ 9.8u 0 9.805u 1 9.81u 0 11.8u 0 11.805u 1 11.81u 0 13.8u 0 13.805u 1 13.81u 0
+ 15.8u 0 15.805u 1 15.81u 0 17.8u 0 17.805u 1 17.81u 0 19.8u 0 19.805u 1 19.81u 0
+ 21.8u 0 21.805u 1 21.81u 0 23.8u 0 23.805u 1 23.81u 0 25.8u 0 25.805u 1 25.81u 0
+ 27.8u 0 27.805u 1 27.81u 0 29.8u 0 29.805u 1 29.81u 0 31.8u 0 31.805u 1 31.81u 0
+ 33.8u 0 33.805u 1 33.81u 0 35.8u 0 35.805u 1 35.81u 0 37.8u 0 37.805u 1 37.81u 0
+ 39.8u 0 39.805u 1 39.81u 0 41.8u 0 41.805u 1 41.81u 0 43.8u 0 43.805u 1 43.81u 0
+ 45.8u 0 45.805u 1 45.81u 0 47.8u 0 47.805u 1 47.81u 0 49.8u 0 49.805u 1 49.81u 0
+ 51.8u 0 51.805u 1 51.81u 0 53.8u 0 53.805u 1 53.81u 0)
.save v(outp) v(outn)
.control
set errmax = 0
set ksum = 0
set yodd = 0
set xodd = 0
let misread = 0
let tk = 5.8e-6

* one stop at the end of each point's hold
foreach tstop 5.8e-6 7.8e-6 9.8e-6 11.8e-6 13.8e-6 15.8e-6 17.8e-6 19.8e-6 21.8e-6 23.8e-6 25.8e-6 27.8e-6 29.8e-6 31.8e-6 33.8e-6 35.8e-6 37.8e-6 39.8e-6 41.8e-6 43.8e-6 45.8e-6 47.8e-6 49.8e-6 51.8e-6 53.8e-6
  stop when time = $tstop
end
tran 100n 54u 0 100n uic

foreach vx -0.5 -0.25 0 0.25 0.5
  foreach vy -0.5 -0.25 0 0.25 0.5
    let n = length(time) - 1
    * a stop that ngspice passed by leaves every later reading one point off
    let tn = time[n]
    if abs(tn - tk) > 1e-9
      let misread = misread + 1
      echo "dc_grid: point vx=$vx vy=$vy read at $&tn s, not at its stop $&tk s"
    end
    let tk = tk + 2e-6
    let vo = v(outp)[n] - v(outn)[n]
    let vcm = (v(outp)[n] + v(outn)[n])/2
    let err = abs(vo - $vx*$vy)
    echo "grid vx=$vx vy=$vy vout=$&vo vcm=$&vcm"
    if err > $errmax
      set errmax = "$&err"
    end
    let kt = abs($vx) eq 0.25
    let kt2 = abs($vy) eq 0.25
    if kt and kt2
      let kc = $ksum + vo*$vx*$vy/0.0625
      set ksum = "$&kc"
    end
    let yt = (abs($vx) eq 0.5) and ($vy eq 0)
    if yt
      let yacc = $yodd + vo*$vx
      set yodd = "$&yacc"
    end
    let xt = (abs($vy) eq 0.5) and ($vx eq 0)
    if xt
      let xacc = $xodd + vo*$vy
      set xodd = "$&xacc"
    end
    echo "gridpoint vx=$vx vy=$vy"
    show q : vbe vbc
    resume
  end
end

if misread > 0
  echo "dc_grid: readings off their stops, so no figures"
else
  let k = $ksum/(4*0.0625)
  let perr = 100*$errmax/0.25
  echo "k_per_v = $&k"
  echo "product_err_pct = $&perr"
  let yos = 1e3*$yodd/(k*0.5)
  let xos = 1e3*$xodd/(k*0.5)
  echo "y_offset_mv = $&yos"
  echo "x_offset_mv = $&xos"
end
.endc
.end
