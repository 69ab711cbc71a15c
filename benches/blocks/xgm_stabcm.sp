xgm_stabcm: X common-mode loop gain, broken at cmc by a Middlebrook probe
* xota, xcmfb and xvi are instanced here (not through xgm) so that the probe sits on the
* cmc net between xcmfb's output (cmo) and xota's cmc input.
* Run 1 injects a voltage (Vpc), run 2 a current (Iic) into xcmfb's side;
* Tv = -v(cmo)/v(cmc), Ti = i(driver)/i(load), T = (Tv*Ti - 1)/(Tv + Ti + 2)
* (Middlebrook's double injection).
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

xota  vdd 0 xp xn a b og_p og_n cmc iota  xota
xcmfb vdd 0 a b vcmx cmo ixcm             xcmfb
xvi   0 og_p og_n a b bp bn ibx   xvi

* probe: series voltage source from xcmfb's output to xota's cmc input,
* current injection into xcmfb's side
Vpc cmo cmc DC 0 AC 1
Iic 0 cmo DC 0 AC 0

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
alter @Vpc[acmag] = 0
alter @Iic[acmag] = 1
ac dec 40 1k 5g
let tv = -ac1.v(cmo)/ac1.v(cmc)
* current into xota's cmc gates (through the probe source)
let il = i(Vpc)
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
