* trim search: DC points of the multiplier at three trim codes, for tools/trim.tcl
.include header.spice
.include cells.spice
.include top.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param xcm=0.9 ycm=1.2

* supplies ramp from 0 V and the run starts from all nodes at 0 V (uic):
* mismatch samples find no operating point in the predistortion pair
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)

* three trim codes, from 0, 16 us and 28 us (codes.spice, written by
* tools/trim.tcl); each holds Vy = +0.5 V then -0.5 V, and Vx = -0.4, 0,
* +0.4 V at each, 2 us a point
.include codes.spice
vxd  dx 0 pwl(0 0 1u -0.4 6u -0.4 6.01u 0 8u 0 8.01u 0.4 10u 0.4 10.01u -0.4
+ 12u -0.4 12.01u 0 14u 0 14.01u 0.4 16u 0.4 16.01u -0.4 18u -0.4 18.01u 0
+ 20u 0 20.01u 0.4 22u 0.4 22.01u -0.4 24u -0.4 24.01u 0 26u 0 26.01u 0.4
+ 28u 0.4 28.01u -0.4 30u -0.4 30.01u 0 32u 0 32.01u 0.4 34u 0.4 34.01u -0.4
+ 36u -0.4 36.01u 0 38u 0 38.01u 0.4 40u 0.4)
vyd  dy 0 pwl(0 0 1u 0.5 10u 0.5 10.01u -0.5 16u -0.5 16.01u 0.5 22u 0.5
+ 22.01u -0.5 28u -0.5 28.01u 0.5 34u 0.5 34.01u -0.5 40u -0.5)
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
xdut vdd 0 vref xp xn yp yn outp outn ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 phoquad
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
+ 39.8u 0 39.805u 1 39.81u 0)
.save v(outp) v(outn)
.control
set num_threads=1
foreach tstop 5.8e-6 7.8e-6 9.8e-6 11.8e-6 13.8e-6 15.8e-6 17.8e-6 19.8e-6 21.8e-6 23.8e-6 25.8e-6 27.8e-6 29.8e-6 31.8e-6 33.8e-6 35.8e-6 37.8e-6 39.8e-6
  stop when time = $tstop
end
* 25 ns max step: against 10 ns, the 18 points of sample 1's first pass at tt
* moved by 2 uV at most (50 ns: 12 uV), in 119 s of CPU
* against 202 s (runs/bench_steps.md)
tran 25n 40u 0 25n uic

* a stop that ngspice passed by would put every later reading one point
* off, so such a point is not printed and the search fails on its count
let tk = 5.8e-6
foreach code 0 1 2
  foreach vy 0.5 -0.5
    foreach vx -0.4 0 0.4
      let n = length(time) - 1
      let tn = time[n]
      let vo = v(outp)[n] - v(outn)[n]
      if abs(tn - tk) > 1e-9
        echo "search: point code=$code vy=$vy vx=$vx read at $&tn s, not at its stop $&tk s"
      else
        echo "tpoint code=$code vy=$vy vx=$vx vout=$&vo"
      end
      let tk = tk + 2e-6
      resume
    end
  end
end
.endc
.end
