* thd_plain: X-port THD of the plain quad against level
.include spice/phoquad.spice
.include benches/fixture.spice
.param vy=0.4 ix=300u ycm=1.2 ax=0.2
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vyp  yps 0 pwl(0 0 1u {vdd-ycm+vy/2})
vyn  yns 0 pwl(0 0 1u {vdd-ycm-vy/2})
ryp  yps yp 50
ryn  yns yn 50
* the multiplier's own bias, predistortion pair, Y transconductor, quad and
* output CM loop, as in plain_quad
xbias  vdd 0 ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd 0 vref fb pg ibamp biasamp
xpd    vdd 0 bpd bnd predist
xygm   vdd 0 yp yn ep en iby ygm
xquad  vdd 0 ltg bp bn bpa bna bpb bnb ep en outp outn cm quad
xocm   vdd 0 cm ltg iocm ocmfb
* Ix in each diode from the bench, and the plain base drive: ax a side times
* 2*VT/(Ix*Rx) at the corner's temperature (Ix*Rx = 0.625 V)
bxp  bpd 0 i = {ix}*tanh(max(v(bpd), 0)/0.2)
bxn  bnd 0 i = {ix}*tanh(max(v(bnd), 0)/0.2)
bsp  bp bpd v = {ax}*2*8.617e-5*(temper+273.15)/0.625*sin(2*3.14159265358979*1e6*time)
bsn  bn bnd v = -{ax}*2*8.617e-5*(temper+273.15)/0.625*sin(2*3.14159265358979*1e6*time)
rlx  ibx 0 8k
rlo  iota 0 16k
rlc  ixcm 0 32k
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(outp) v(outn)
.control
set wr_singlescale
foreach n 1 2 3 4 5 6 7 8 9 10
  let a = 0.025*$n
  alterparam ax = $&a
  reset
  tran 1n 6u 5u 1n uic
  let vo = v(outp) - v(outn)
  linearize vo
  wrdata thd_plain_$n vo
  let amp = (vecmax(vo) - vecmin(vo))/2
  echo "out_amp_v_$n = $&amp"
end
.endc
.end
