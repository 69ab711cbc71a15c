* y_block: the output against Vy at a fixed diode current ratio x = +-0.64
.include header.spice
.include cells.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
* ix, the X block's idle follower current at this corner
.include xpath.spice
.param ycm=1.2

* supplies ramp from 0 V and the run starts from all nodes at 0 V (uic),
* because the extracted core finds no operating point at fast_cold
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)

* Vy staircase, -0.5 to 0.5 V in 0.1 V steps, each held 2 us, first at
* x = 0.64 and again at x = -0.64
vyd  dy 0 pwl(0 0 1u -0.5 6u -0.5 6.01u -0.4 8u -0.4 8.01u -0.3 10u -0.3
+ 10.01u -0.2 12u -0.2 12.01u -0.1 14u -0.1 14.01u 0 16u 0 16.01u 0.1 18u 0.1
+ 18.01u 0.2 20u 0.2 20.01u 0.3 22u 0.3 22.01u 0.4 24u 0.4 24.01u 0.5 26u 0.5
+ 26.01u -0.5 28u -0.5 28.01u -0.4 30u -0.4 30.01u -0.3 32u -0.3 32.01u -0.2
+ 34u -0.2 34.01u -0.1 36u -0.1 36.01u 0 38u 0 38.01u 0.1 40u 0.1 40.01u 0.2
+ 42u 0.2 42.01u 0.3 44u 0.3 44.01u 0.4 46u 0.4 46.01u 0.5)
vxa  xa 0 pwl(0 0 1u 0.64 26u 0.64 26.01u -0.64)
vyc  yc 0 pwl(0 0 1u {vdd-ycm})
eyp  yps yc dy 0 0.5
eyn  yns yc dy 0 -0.5
ryp  yps yp 50
ryn  yns yn 50

* bias, core and output CM loop as in the multiplier
xbias  vdd 0 ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd 0 vref fb pg ibamp biasamp
xcore  vdd 0 bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
xocm   vdd 0 cm ltg iocm ocmfb
xlp    outp vdl 0 outload
xln    outn vdl 0 outload

* bench sinks Ix(1 +- x) in place of the X followers; they fade out as their
* node nears 0 V so that the supply ramp can't drive the diodes backwards
bxp  bp 0 i = {ix}*(1+v(xa))*tanh(max(v(bp), 0)/0.2)
bxn  bn 0 i = {ix}*(1-v(xa))*tanh(max(v(bn), 0)/0.2)

* the X transconductor's bias currents land in resistors
rlx  ibx 0 8k
rlo  iota 0 16k
rlc  ixcm 0 32k

* a PWL corner at every stop time: ngspice's 'stop when time =' can step
* past a time that no source makes a breakpoint, and the points then slip
vbrk brk 0 pwl(0 0 5.8u 0 5.805u 1 5.81u 0 7.8u 0 7.805u 1 7.81u 0
+ 9.8u 0 9.805u 1 9.81u 0 11.8u 0 11.805u 1 11.81u 0 13.8u 0 13.805u 1 13.81u 0
+ 15.8u 0 15.805u 1 15.81u 0 17.8u 0 17.805u 1 17.81u 0 19.8u 0 19.805u 1 19.81u 0
+ 21.8u 0 21.805u 1 21.81u 0 23.8u 0 23.805u 1 23.81u 0 25.8u 0 25.805u 1 25.81u 0
+ 27.8u 0 27.805u 1 27.81u 0 29.8u 0 29.805u 1 29.81u 0 31.8u 0 31.805u 1 31.81u 0
+ 33.8u 0 33.805u 1 33.81u 0 35.8u 0 35.805u 1 35.81u 0 37.8u 0 37.805u 1 37.81u 0
+ 39.8u 0 39.805u 1 39.81u 0 41.8u 0 41.805u 1 41.81u 0 43.8u 0 43.805u 1 43.81u 0
+ 45.8u 0 45.805u 1 45.81u 0 47.8u 0 47.805u 1 47.81u 0)
.save v(xa) v(dy) v(outp) v(outn)
.control
set num_threads=1

* one stop at the end of each step
foreach tstop 5.8e-6 7.8e-6 9.8e-6 11.8e-6 13.8e-6 15.8e-6 17.8e-6 19.8e-6 21.8e-6 23.8e-6 25.8e-6 27.8e-6 29.8e-6 31.8e-6 33.8e-6 35.8e-6 37.8e-6 39.8e-6 41.8e-6 43.8e-6 45.8e-6 47.8e-6
  stop when time = $tstop
end
tran 50n 48u 0 50n uic

repeat 22
  let n = length(time) - 1
  let x = v(xa)[n]
  let vy = v(dy)[n]
  let vo = v(outp)[n] - v(outn)[n]
  echo "ypoint $&x $&vy $&vo"
  resume
end
.endc
.end
