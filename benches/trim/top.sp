* trim_top: the trim codes through the multiplier's own ports, without mismatch
* Both knobs step through codes at Vx = Vy = 0, knob A through +1 +2 +4 +8 +16
* +32 +63 -63 and knob B through the same codes in the reverse order, so that
* a swap of the two buses shows too.  Each knob's trim voltage is read across
* its own trim resistors, (bpa - bp) - (bna - bn), against the zero code.
.include spice/phoquad.spice
.include benches/fixture.spice
* KLU: the same figures as the default solver, in less CPU time
.option klu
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

* codes, one slot of ts each from t1 (A: +1 +2 +4 +8 +16 +32 +63 -63, B the
* reverse); sign high for a positive code.  The bits move in te: the decoded
* steering gates switch with them, and 10 ns edges stopped the run (timestep
* too small in the output load), as 200 ns edges did once the DAC's unit
* arrays became m instances; 500 ns edges run.  A slot of 3 us: a step of five bits kicks
* the DAC's filtered gate lines, which settle to 0.01 mV in about 3 us.
.param t1=6u ts=3u te=500n
vta6 ta6 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+7*ts} {vdd} {t1+7*ts+te} 0)
vta5 ta5 0 pwl(0 0 {t1+5*ts} 0 {t1+5*ts+te} {vdd})
vta4 ta4 0 pwl(0 0 {t1+4*ts} 0 {t1+4*ts+te} {vdd} {t1+5*ts} {vdd} {t1+5*ts+te} 0 {t1+6*ts} 0 {t1+6*ts+te} {vdd})
vta3 ta3 0 pwl(0 0 {t1+3*ts} 0 {t1+3*ts+te} {vdd} {t1+4*ts} {vdd} {t1+4*ts+te} 0 {t1+6*ts} 0 {t1+6*ts+te} {vdd})
vta2 ta2 0 pwl(0 0 {t1+2*ts} 0 {t1+2*ts+te} {vdd} {t1+3*ts} {vdd} {t1+3*ts+te} 0 {t1+6*ts} 0 {t1+6*ts+te} {vdd})
vta1 ta1 0 pwl(0 0 {t1+1*ts} 0 {t1+1*ts+te} {vdd} {t1+2*ts} {vdd} {t1+2*ts+te} 0 {t1+6*ts} 0 {t1+6*ts+te} {vdd})
vta0 ta0 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+1*ts} {vdd} {t1+1*ts+te} 0 {t1+6*ts} 0 {t1+6*ts+te} {vdd})
vtb6 tb6 0 pwl(0 0 {t1+1*ts} 0 {t1+1*ts+te} {vdd})
vtb5 tb5 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+3*ts} {vdd} {t1+3*ts+te} 0)
vtb4 tb4 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+2*ts} {vdd} {t1+2*ts+te} 0 {t1+3*ts} 0 {t1+3*ts+te} {vdd} {t1+4*ts} {vdd} {t1+4*ts+te} 0)
vtb3 tb3 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+2*ts} {vdd} {t1+2*ts+te} 0 {t1+4*ts} 0 {t1+4*ts+te} {vdd} {t1+5*ts} {vdd} {t1+5*ts+te} 0)
vtb2 tb2 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+2*ts} {vdd} {t1+2*ts+te} 0 {t1+5*ts} 0 {t1+5*ts+te} {vdd} {t1+6*ts} {vdd} {t1+6*ts+te} 0)
vtb1 tb1 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+2*ts} {vdd} {t1+2*ts+te} 0 {t1+6*ts} 0 {t1+6*ts+te} {vdd} {t1+7*ts} {vdd} {t1+7*ts+te} 0)
vtb0 tb0 0 pwl(0 0 {t1+0*ts} 0 {t1+0*ts+te} {vdd} {t1+2*ts} {vdd} {t1+2*ts+te} 0 {t1+7*ts} 0 {t1+7*ts+te} {vdd})

xdut vdd 0 vref xp xn yp yn outp outn ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 phoquad
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.save v(xdut.bpa) v(xdut.bna) v(xdut.bpb) v(xdut.bnb) v(xdut.bp) v(xdut.bn)
.control
set num_threads=1
tran 10n 30u 0 10n uic
let da = ((v(xdut.bpa) - v(xdut.bp)) - (v(xdut.bna) - v(xdut.bn)))*1000
let db = ((v(xdut.bpb) - v(xdut.bp)) - (v(xdut.bnb) - v(xdut.bn)))*1000
linearize da db

* each slot read 50 ns before its end, the zero code just before slot 1
* (t1 = 6 us and ts = 3 us again here: .control cannot read a .param); va and
* vb against the zero code, in knob A's order of codes
let ra = vector(9)
let rb = vector(9)
let k = 0
while k < 9
  let i = floor((6u + k*3u - 50n)/10n + 0.5)
  let ra[k] = da[i]
  let rb[k] = db[i]
  let k = k + 1
end
let va = vector(9)
let vb = vector(9)
let k = 1
while k < 9
  let va[k] = ra[k] - ra[0]
  let vb[k] = rb[9 - k] - rb[0]
  let k = k + 1
end

* LSB from +-63; each bit's step against its weight, and +63 against -63
let lsb_a = (va[7] - va[8])/126
let lsb_b = (vb[7] - vb[8])/126
let bit_err_lsb = 0
let k = 0
while k < 6
  let ea = abs(va[k + 1]/lsb_a - 2^k)
  let eb = abs(vb[k + 1]/lsb_b - 2^k)
  if ea > bit_err_lsb
    let bit_err_lsb = ea
  end
  if eb > bit_err_lsb
    let bit_err_lsb = eb
  end
  let k = k + 1
end
let sign_a = abs(va[7] + va[8])/lsb_a
let sign_b = abs(vb[7] + vb[8])/lsb_b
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
