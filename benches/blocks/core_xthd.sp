core block bench: X-port THD (x = 0.64 sin at 1 MHz, Vy = +0.4 V DC)
* The X transconductor stands in as ideal sinks pulling Ix(1 +- x) from bp/bn;
* bias stands in as ideal iby/iocm sources.  Outputs: 1 pF and an npn follower.
.include spice/core.spice
.param fx=1e6 xa=0.64 vy=0.4 ix=300u
vdd vdd 0 pwl(0 0 1u {vdd})
vc  vdd vddc 0
xc  vddc 0 bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
xo  vddc 0 cm ltg iocm ocmfb
iby vdd iby pwl(0 0 1u 100u)
ioc vdd iocm pwl(0 0 1u 50u)
* X stand-in: starts at 2 us, after the supply ramp and the CM loop settle
bbp bp 0 i = ix*min(time/1u, 1)*(1 + xa*u(time-2u)*sin(2*pi*fx*(time-2u)))
bbn bn 0 i = ix*min(time/1u, 1)*(1 - xa*u(time-2u)*sin(2*pi*fx*(time-2u)))
* Y: common mode vdd - 1.2 V, +-vy/2 a side, through 50 ohm
vyp ypi 0 pwl(0 0 1u {vdd-1.2+vy/2})
vyn yni 0 pwl(0 0 1u {vdd-1.2-vy/2})
ryp ypi yp 50
ryn yni yn 50
* output loads: the sign-off benches' fixture (1 pF and an npn follower),
* the follower fed from vdd outside the core's current probe
.include benches/fixture.spice
xlp outp vdd 0 outload
xln outn vdd 0 outload
.control
save v(outp) v(outn) v(cm)
tran 1n 6u 5u 1n
linearize v(outp) v(outn) v(cm)
let vo = v(outp) - v(outn)
let n = length(vo) - 1
let vs = vo[0,n-1]
let tt = time[0,n-1]
let f0 = 1/(time[n]-time[0])
let h = vector(10)
let k = 1
while k < 10
  let ck = mean(vs*cos(2*pi*k*f0*tt))
  let sk = mean(vs*sin(2*pi*k*f0*tt))
  let h[k] = 2*sqrt(ck*ck + sk*sk)
  let k = k + 1
end
let hd2 = 20*log10(h[2]/h[1])
let hd3 = 20*log10(h[3]/h[1])
let thd = 10*log10((h[2]^2+h[3]^2+h[4]^2+h[5]^2+h[6]^2+h[7]^2+h[8]^2+h[9]^2)/h[1]^2)
let fund = h[1]
let ocm = mean(v(outp)+v(outn))/2
echo "thd_dbc = $&thd"
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
echo "fund_v = $&fund"
echo "out_cm_v = $&ocm"
.endc
.end
