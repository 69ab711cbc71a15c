* overload: recovery from 150 % of full scale on either input
.include spice/phoquad.spice
.include benches/fixture.spice
.param xcm=0.9 ycm=1.2
vdd  vdd 0 pwl(0 0 1u {vdd})
vdl  vdl 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u 1.2)
* events 10 us apart: X +0.75, X -0.75, Y +0.75, Y -0.75 V, each 2 us
vxd  dx 0 pwl(0 0 1u 0.25 10u 0.25 10.01u 0.75 12u 0.75 12.01u 0.25
+ 20u 0.25 20.01u -0.75 22u -0.75 22.01u 0.25)
vyd  dy 0 pwl(0 0 1u 0.4 30u 0.4 30.01u 0.75 32u 0.75 32.01u 0.4
+ 40u 0.4 40.01u -0.75 42u -0.75 42.01u 0.4)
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
.save v(outp) v(outn)
.control
* The 2 ns step limit bounds the resolution of a recovery time.
tran 1n 50u 0 2n uic
let vo = v(outp) - v(outn)
meas tran vfinal avg vo from=9u to=10u
echo "vout_final_v = $&vfinal"
* recovery: the last fall of |Vout - final| through 1 %; left: the mean
* error over the window's last 0.5 us
let err = abs(vo - vfinal)
let tol = 0.01*abs(vfinal)
* x_pos: released at 12.01u, window to 20u
meas tran tl_x_pos when err=$&tol fall=last from=12.01u to=20u
let rns = (tl_x_pos - 12.01u)*1e9
echo "rec_x_pos_ns = $&rns"
meas tran el_x_pos avg err from=19.5u to=20u
let lp = 100*el_x_pos/abs(vfinal)
echo "left_x_pos_pct = $&lp"
* x_neg: released at 22.01u, window to 30u
meas tran tl_x_neg when err=$&tol fall=last from=22.01u to=30u
let rns = (tl_x_neg - 22.01u)*1e9
echo "rec_x_neg_ns = $&rns"
meas tran el_x_neg avg err from=29.5u to=30u
let lp = 100*el_x_neg/abs(vfinal)
echo "left_x_neg_pct = $&lp"
* y_pos: released at 32.01u, window to 40u
meas tran tl_y_pos when err=$&tol fall=last from=32.01u to=40u
let rns = (tl_y_pos - 32.01u)*1e9
echo "rec_y_pos_ns = $&rns"
meas tran el_y_pos avg err from=39.5u to=40u
let lp = 100*el_y_pos/abs(vfinal)
echo "left_y_pos_pct = $&lp"
* y_neg: released at 42.01u, window to 50u
meas tran tl_y_neg when err=$&tol fall=last from=42.01u to=50u
let rns = (tl_y_neg - 42.01u)*1e9
echo "rec_y_neg_ns = $&rns"
meas tran el_y_neg avg err from=49.5u to=50u
let lp = 100*el_y_neg/abs(vfinal)
echo "left_y_neg_pct = $&lp"
.endc
.end
