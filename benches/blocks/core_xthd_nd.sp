core block bench: X-port THD against the predistortion diode count nd (R1 sweep)
* As core_xthd, with the predist cell written out here as nd units a diode
* (4 to 10; signoff sim ... --at nd=4,5,6,7,8); quad devices stay at 8 units.
* The X transconductor stands in as ideal sinks pulling Ix(1 +- x) from bp/bn;
* bias stands in as ideal iby/iocm sources.  Outputs: 1 pF and an npn follower.
.param fx=1e6 xa=0.64 vy=0.4 ix=300u
.param ndiode={nd}
vdd vdd 0 pwl(0 0 1u {vdd})
vc  vdd vddc 0
xyg vddc 0 yp yn ep en iby ygm
xq  vddc 0 ltg bp bn bpa bna bpb bnb ep en outp outn cm quad
xdp1 vddc vddc bp 0 npn13G2 Nx=1
xdn1 vddc vddc bn 0 npn13G2 Nx=1
xdp2 vddc vddc bp 0 npn13G2 Nx=1
xdn2 vddc vddc bn 0 npn13G2 Nx=1
xdp3 vddc vddc bp 0 npn13G2 Nx=1
xdn3 vddc vddc bn 0 npn13G2 Nx=1
xdp4 vddc vddc bp 0 npn13G2 Nx=1
xdn4 vddc vddc bn 0 npn13G2 Nx=1
.if (ndiode >= 5)
xdp5 vddc vddc bp 0 npn13G2 Nx=1
xdn5 vddc vddc bn 0 npn13G2 Nx=1
.endif
.if (ndiode >= 6)
xdp6 vddc vddc bp 0 npn13G2 Nx=1
xdn6 vddc vddc bn 0 npn13G2 Nx=1
.endif
.if (ndiode >= 7)
xdp7 vddc vddc bp 0 npn13G2 Nx=1
xdn7 vddc vddc bn 0 npn13G2 Nx=1
.endif
.if (ndiode >= 8)
xdp8 vddc vddc bp 0 npn13G2 Nx=1
xdn8 vddc vddc bn 0 npn13G2 Nx=1
.endif
.if (ndiode >= 9)
xdp9 vddc vddc bp 0 npn13G2 Nx=1
xdn9 vddc vddc bn 0 npn13G2 Nx=1
.endif
.if (ndiode >= 10)
xdp10 vddc vddc bp 0 npn13G2 Nx=1
xdn10 vddc vddc bn 0 npn13G2 Nx=1
.endif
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
