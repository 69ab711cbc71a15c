* x_block: the X transconductor's current ratio x = (Ip - In)/(Ip + In) against Vx
.include header.spice
.include cells.spice
.include spice/xgm.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param xcm=0.9 ycm=1.2

* supplies ramp from 0 V and the run starts from all nodes at 0 V (uic),
* because the extracted core finds no operating point at fast_cold
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)

* Vx staircase, -0.5 to 0.5 V in 0.1 V steps, each held 2 us; Vy = 0
vxd  dx 0 pwl(0 0 1u -0.5 6u -0.5 6.01u -0.4 8u -0.4 8.01u -0.3 10u -0.3
+ 10.01u -0.2 12u -0.2 12.01u -0.1 14u -0.1 14.01u 0 16u 0 16.01u 0.1 18u 0.1
+ 18.01u 0.2 20u 0.2 20.01u 0.3 22u 0.3 22.01u 0.4 24u 0.4 24.01u 0.5)
vxc  xc 0 pwl(0 0 1u {xcm})
vyc  yc 0 pwl(0 0 1u {vdd-ycm})
exp  xps xc dx 0 0.5
exn  xns xc dx 0 -0.5
rxp  xps xp 50
rxn  xns xn 50
ryp  yc yp 50
ryn  yc yn 50

* the multiplier, with ammeters between the followers' drains and the diodes
xbias  vdd 0 ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd 0 vref fb pg ibamp biasamp
xxgm   vdd 0 xp xn fp fn vcmx iota ixcm ibx xgm
vip    bp fp 0
vin    bn fn 0
xcore  vdd 0 bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
xocm   vdd 0 cm ltg iocm ocmfb
xlp    outp vdl 0 outload
xln    outn vdl 0 outload

* a PWL corner at every stop time: ngspice's 'stop when time =' can step
* past a time that no source makes a breakpoint, and the points then slip
vbrk brk 0 pwl(0 0 5.8u 0 5.805u 1 5.81u 0 7.8u 0 7.805u 1 7.81u 0
+ 9.8u 0 9.805u 1 9.81u 0 11.8u 0 11.805u 1 11.81u 0 13.8u 0 13.805u 1 13.81u 0
+ 15.8u 0 15.805u 1 15.81u 0 17.8u 0 17.805u 1 17.81u 0 19.8u 0 19.805u 1 19.81u 0
+ 21.8u 0 21.805u 1 21.81u 0 23.8u 0 23.805u 1 23.81u 0 25.8u 0 25.805u 1 25.81u 0)
.save v(dx) i(vip) i(vin)
.control
set num_threads=1

* one stop at the end of each step
foreach tstop 5.8e-6 7.8e-6 9.8e-6 11.8e-6 13.8e-6 15.8e-6 17.8e-6 19.8e-6 21.8e-6 23.8e-6 25.8e-6
  stop when time = $tstop
end
tran 50n 26u 0 50n uic

repeat 11
  let n = length(time) - 1
  let vx = v(dx)[n]
  let ip = i(vip)[n]
  let in = i(vin)[n]
  echo "xpoint $&vx $&ip $&in"
  resume
end
.endc
.end
