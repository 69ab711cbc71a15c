* y_block: the output against Vy at a fixed diode current ratio x = +-0.64
.include header.spice
.include cells.spice
.include benches/fixture.spice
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
xcore  vdd 0 bp bn yp yn outp outn ltg cm iby core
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

.save v(xa) v(dy) v(outp) v(outn)
.control
set num_threads=1

* one stop at the end of each step
foreach tstop 5.8e-6 7.8e-6 9.8e-6 11.8e-6 13.8e-6 15.8e-6 17.8e-6 19.8e-6 21.8e-6 23.8e-6 25.8e-6 27.8e-6 29.8e-6 31.8e-6 33.8e-6 35.8e-6 37.8e-6 39.8e-6 41.8e-6 43.8e-6 45.8e-6 47.8e-6
  stop when time = $tstop
end
tran 10n 48u 0 10n uic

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
