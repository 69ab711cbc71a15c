* trim_top: the trim codes through the multiplier's own ports, without mismatch
* A staircase of codes on each knob in turn (+1 +2 +4 +8 +16 +32 +63 -63) at
* Vx = Vy = 0 moves each pair's base nets; the steps, taken against the zero
* code, give each magnitude bit's weight and the sign's symmetry in LSB.
.include spice/phoquad.spice
.include benches/fixture.spice
.param xcm=0.9 ycm=1.2

* supplies ramp from 0 V and the run starts from all nodes at 0 V (uic), as
* the search deck does
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
vxp  xps 0 pwl(0 0 1u {xcm})
vxn  xns 0 pwl(0 0 1u {xcm})
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 pwl(0 0 1u {vdd-ycm})
vyn  yns 0 pwl(0 0 1u {vdd-ycm})
ryp  yps yp 50
ryn  yns yn 50

* codes, one slot of ts each from t1: knob A in slots 1 to 8 (+1 +2 +4 +8
* +16 +32 +63 -63), knob B in slots 9 to 16; sign high for a positive code
.param t1=6u ts=2u
vta6 ta6 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+10n} {vdd} {t1+7*ts} {vdd} {t1+7*ts+10n} 0)
vta0 ta0 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+10n} {vdd} {t1+1*ts} {vdd} {t1+1*ts+10n} 0 {t1+6*ts} 0 {t1+6*ts+10n} {vdd} {t1+8*ts} {vdd} {t1+8*ts+10n} 0)
vta1 ta1 0 pwl(0 0 {t1+1*ts} 0 {t1+1*ts+10n} {vdd} {t1+2*ts} {vdd} {t1+2*ts+10n} 0 {t1+6*ts} 0 {t1+6*ts+10n} {vdd} {t1+8*ts} {vdd} {t1+8*ts+10n} 0)
vta2 ta2 0 pwl(0 0 {t1+2*ts} 0 {t1+2*ts+10n} {vdd} {t1+3*ts} {vdd} {t1+3*ts+10n} 0 {t1+6*ts} 0 {t1+6*ts+10n} {vdd} {t1+8*ts} {vdd} {t1+8*ts+10n} 0)
vta3 ta3 0 pwl(0 0 {t1+3*ts} 0 {t1+3*ts+10n} {vdd} {t1+4*ts} {vdd} {t1+4*ts+10n} 0 {t1+6*ts} 0 {t1+6*ts+10n} {vdd} {t1+8*ts} {vdd} {t1+8*ts+10n} 0)
vta4 ta4 0 pwl(0 0 {t1+4*ts} 0 {t1+4*ts+10n} {vdd} {t1+5*ts} {vdd} {t1+5*ts+10n} 0 {t1+6*ts} 0 {t1+6*ts+10n} {vdd} {t1+8*ts} {vdd} {t1+8*ts+10n} 0)
vta5 ta5 0 pwl(0 0 {t1+5*ts} 0 {t1+5*ts+10n} {vdd} {t1+8*ts} {vdd} {t1+8*ts+10n} 0)
vtb6 tb6 0 pwl(0 0 {t1+8*ts} 0 {t1+8*ts+10n} {vdd} {t1+15*ts} {vdd} {t1+15*ts+10n} 0)
vtb0 tb0 0 pwl(0 0 {t1+8*ts} 0 {t1+8*ts+10n} {vdd} {t1+9*ts} {vdd} {t1+9*ts+10n} 0 {t1+14*ts} 0 {t1+14*ts+10n} {vdd} {t1+16*ts} {vdd} {t1+16*ts+10n} 0)
vtb1 tb1 0 pwl(0 0 {t1+9*ts} 0 {t1+9*ts+10n} {vdd} {t1+10*ts} {vdd} {t1+10*ts+10n} 0 {t1+14*ts} 0 {t1+14*ts+10n} {vdd} {t1+16*ts} {vdd} {t1+16*ts+10n} 0)
vtb2 tb2 0 pwl(0 0 {t1+10*ts} 0 {t1+10*ts+10n} {vdd} {t1+11*ts} {vdd} {t1+11*ts+10n} 0 {t1+14*ts} 0 {t1+14*ts+10n} {vdd} {t1+16*ts} {vdd} {t1+16*ts+10n} 0)
vtb3 tb3 0 pwl(0 0 {t1+11*ts} 0 {t1+11*ts+10n} {vdd} {t1+12*ts} {vdd} {t1+12*ts+10n} 0 {t1+14*ts} 0 {t1+14*ts+10n} {vdd} {t1+16*ts} {vdd} {t1+16*ts+10n} 0)
vtb4 tb4 0 pwl(0 0 {t1+12*ts} 0 {t1+12*ts+10n} {vdd} {t1+13*ts} {vdd} {t1+13*ts+10n} 0 {t1+14*ts} 0 {t1+14*ts+10n} {vdd} {t1+16*ts} {vdd} {t1+16*ts+10n} 0)
vtb5 tb5 0 pwl(0 0 {t1+13*ts} 0 {t1+13*ts+10n} {vdd} {t1+16*ts} {vdd} {t1+16*ts+10n} 0)

xdut vdd 0 vref xp xn yp yn outp outn ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(xdut.bpa) v(xdut.bna) v(xdut.bpb) v(xdut.bnb)
.control
set num_threads=1
tran 10n 38u 0 10n uic
let da = (v(xdut.bpa) - v(xdut.bna))*1000
let db = (v(xdut.bpb) - v(xdut.bnb))*1000
linearize da db

* each slot read 50 ns before its end, the zero code just before slot 1;
* t1 = 6 us and ts = 2 us again here, since .control cannot read a .param
let va = vector(17)
let vb = vector(17)
let k = 0
while k < 17
  let i = floor((6u + k*2u - 50n)/10n + 0.5)
  let va[k] = da[i]
  let vb[k] = db[i]
  let k = k + 1
end

* LSB from +-63; each bit's step against its weight, and +63 against -63
let lsb_a = (va[7] - va[8])/126
let lsb_b = (vb[15] - vb[16])/126
let bit_err_lsb = 0
let k = 0
while k < 6
  let ea = abs((va[k + 1] - va[0])/lsb_a - 2^k)
  let eb = abs((vb[k + 9] - vb[0])/lsb_b - 2^k)
  if ea > bit_err_lsb
    let bit_err_lsb = ea
  end
  if eb > bit_err_lsb
    let bit_err_lsb = eb
  end
  let k = k + 1
end
let sign_a = abs((va[7] - va[0]) + (va[8] - va[0]))/lsb_a
let sign_b = abs((vb[15] - vb[0]) + (vb[16] - vb[0]))/lsb_b
let sign_err_lsb = sign_a
if sign_b > sign_err_lsb
  let sign_err_lsb = sign_b
end
let lsb_mv = (lsb_a + lsb_b)/2

echo "lsb_a_mv = $&lsb_a"
echo "lsb_b_mv = $&lsb_b"
echo "lsb_mv = $&lsb_mv"
echo "bit_err_lsb = $&bit_err_lsb"
echo "sign_err_lsb = $&sign_err_lsb"
.endc
.end
