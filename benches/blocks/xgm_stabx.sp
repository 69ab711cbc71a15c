xgm_stabx: X loop gain, broken at og_p/og_n by a differential Middlebrook probe
* xota, xcmfb and xvi are instanced here (not through xgm) so that the probe sits on the
* og_p/og_n nets between xota's outputs (op, on) and xvi's follower gates (og_p, og_n).
* Run 1 injects a differential voltage (Vpp = +1, Vpn = -1), run 2 a differential current
* (Iip = +1, Iin = -1); Tv = -v(op,on)/v(og_p,og_n), Ti = i(driver)/i(gates), T = (Tv*Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection).
* Vx = 0; ideal bias currents and vcmx; bp/bn into 6 unit npn13G2 diodes a side.
* Prints: pm_deg, ugf_mhz, t1m_db (loop gain at 1 MHz), tdc_db (at 1 kHz), and the operating
* point: vcm_ab_v ((a+b)/2), og_v (follower gate).

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Iota vddb iota 50u
Ixcm vddb ixcm 25u
Ibx  vddb ibx  100u
Vcmx vcmx 0 0.9
Vxp sxp 0 0.9
Vxn sxn 0 0.9
Rsp sxp xp 50
Rsn sxn xn 50

xota  vdd 0 xp xn a b op on cmc iota  xota
xcmfb vdd 0 a b vcmx cmc ixcm         xcmfb
xvi   0 og_p og_n a b bp bn ibx   xvi

* probe: series voltage sources from xota's outputs to the follower gates,
* current injection into xota's side
Vpp op og_p DC 0 AC 1
Vpn on og_n DC 0 AC 1 180
Iip 0 op DC 0 AC 0
Iin 0 on DC 0 AC 0 180

XQP0 vdd vdd bp 0 npn13G2 Nx=1
XQP1 vdd vdd bp 0 npn13G2 Nx=1
XQP2 vdd vdd bp 0 npn13G2 Nx=1
XQP3 vdd vdd bp 0 npn13G2 Nx=1
XQP4 vdd vdd bp 0 npn13G2 Nx=1
XQP5 vdd vdd bp 0 npn13G2 Nx=1
XQN0 vdd vdd bn 0 npn13G2 Nx=1
XQN1 vdd vdd bn 0 npn13G2 Nx=1
XQN2 vdd vdd bn 0 npn13G2 Nx=1
XQN3 vdd vdd bn 0 npn13G2 Nx=1
XQN4 vdd vdd bn 0 npn13G2 Nx=1
XQN5 vdd vdd bn 0 npn13G2 Nx=1

.control
op
let vcm_ab_v = (v(a) + v(b))/2
let og_v = v(og_p)
echo "vcm_ab_v = $&vcm_ab_v"
echo "og_v = $&og_v"
* run 1: voltage injection
ac dec 40 1k 5g
* run 2: current injection
alter @Vpp[acmag] = 0
alter @Vpn[acmag] = 0
alter @Iip[acmag] = 1
alter @Iin[acmag] = 1
ac dec 40 1k 5g
let tv = -(ac1.v(op) - ac1.v(on))/(ac1.v(og_p) - ac1.v(og_n))
* current into the follower gates (through the probe sources), differential half
let il = (i(Vpp) - i(Vpn))/2
let ti = 1/il - 1
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac t1m find tdb at=1e6
meas ac tdc find tdb at=1e3
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "t1m_db = $&t1m"
echo "tdc_db = $&tdc"
.endc
.end
