* noise: output dynamic range over 20 MHz, Vx at +0.4 V, Vy at 0 (stretch row),
* and again at Vy = +0.4 V, where each pair's base noise reaches the output
* through the Y-odd term too: at the zero trim code and at both knobs at +63
* and at -63 (dr_vy_code0_db, dr_vy_plus_db, dr_vy_minus_db).
* .noise of v(outp,outn) from 1 kHz to 20 MHz (ngspice's default sparse
* solver: KLU breaks .noise); dr_db = 20*log10(full-scale output rms over the
* integrated output noise), full scale 0.25 V peak differential.
* The core is simulated from its schematic (predist, ygm, quad), not from its
* extracted netlist: .noise needs the sparse solver, which finds no operating
* point for the extracted core at fast_cold, and KLU, which does, has no
* .noise in ngspice 45 (doc/failures.md).  The row is a stretch row, and the
* specification returns only the THD, bandwidth and feedthrough benches to the
* extracted core.
.include spice/xgm.spice
.include benches/fixture.spice
.subckt phoquad_sch vdd vss vref xp xn yp yn outp outn
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
xbias  vdd vss ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd vss vref fb pg ibamp biasamp
xxgm   vdd vss xp xn bp bn vcmx iota ixcm ibx xgm
xpd    vdd vss bp bn predist
xygm   vdd vss yp yn ep en iby ygm
xquad  vdd vss ltg bp bn bpa bna bpb bnb ep en outp outn cm quad
xtref  vdd vss ipa ipb trimref
xtda   vdd vss ipa ta6 ta5 ta4 ta3 ta2 ta1 ta0 bpa bna bp bn trimdac
xtdb   vdd vss ipb tb6 tb5 tb4 tb3 tb2 tb1 tb0 bpb bnb bp bn trimdac
xocm   vdd vss cm ltg iocm ocmfb
.ends phoquad_sch
.param xcm=0.9 ycm=1.2
* ramps for the settling transients; .noise takes the dc values
vdd  vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdl  vdl 0 dc {vdd} pwl(0 0 1u {vdd})
vref vref 0 dc 1.2 pwl(0 0 1u 1.2)
vxp  xps 0 dc {xcm+0.2} pwl(0 0 1u {xcm+0.2})
vxn  xns 0 dc {xcm-0.2} pwl(0 0 1u {xcm-0.2})
rxp  xps xp 50
rxn  xns xn 50
vyp  yp0 0 dc {vdd-ycm} pwl(0 0 1u {vdd-ycm}) ac 1
vyn  yn0 0 dc {vdd-ycm} pwl(0 0 1u {vdd-ycm})
vyop yps yp0 dc 0
vyon yns yn0 dc 0
ryp  yps yp 50
ryn  yns yn 50

* trim codes: sign and magnitude of each knob as 0/1 levels, scaled to vdd;
* a magnitude of 1 sets all six bits (code 63)
vsgn sgn 0 dc 0
vmag mag 0 dc 0
bta6 ta6 0 v = v(vdd)*v(sgn)
bta5 ta5 0 v = v(vdd)*v(mag)
bta4 ta4 0 v = v(vdd)*v(mag)
bta3 ta3 0 v = v(vdd)*v(mag)
bta2 ta2 0 v = v(vdd)*v(mag)
bta1 ta1 0 v = v(vdd)*v(mag)
bta0 ta0 0 v = v(vdd)*v(mag)
xdut vdd 0 vref xp xn yp yn outp outn ta6 ta5 ta4 ta3 ta2 ta1 ta0 ta6 ta5 ta4 ta3 ta2 ta1 ta0 phoquad_sch
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
.control
* Nodesets from a transient.  Since the trim cells came in, the sparse
* solver finds no operating point at the fast corners with the knobs at +63
* (gmin and source stepping fail, and ngspice's transient operating point
* stops on a NaN in the self-heating nodes).  So each noise point is first
* settled from 0 V in a transient with uic, wrnodev keeps every node voltage
* (the DAC's own nodes included, by whatever name), and the point's .noise
* runs on a copy of this deck with those voltages as .nodeset lines.  The
* nodesets only start the Newton iterations, so the operating point itself
* is unchanged.  signoff runs the deck as run.sp in the run folder.  The
* sed words carry no spaces, commas or quotes, which the shell command
* would split or strip, and the copy ends at .control with no .end.
save outp
foreach point 0 1 2 3
  set vyo = 0.2
  set sgn = 0
  set mag = 1
  if $point = 0
    set vyo = 0
    set mag = 0
  end
  if $point = 1
    set mag = 0
  end
  if $point = 2
    set sgn = 1
  end
  alter vyop dc = $vyo
  alter vyon dc = -$vyo
  alter vsgn dc = $sgn
  alter vmag dc = $mag
* 3 us at a 50 ns max step settle each point as well as 8 us at 10 ns did:
* the same figures at tt and fast_cold (5 us), then at tt, fast_cold, fast_hot
* and slow_hot (3 us; the slowest start-up ends 2.6 us into the run)
  tran 50n 3u 0 50n uic
  set voltages = point{$point}.ic
  set deck = point{$point}.sp
  wrnodev $voltages
  shell sed -n -e s/^[.]ic/.nodeset/ -e /^[.]control/Q -e w{$deck} $voltages run.sp
  destroy all
end

* Vy = 0, zero code
source point0.sp
noise v(outp,outn) vyp dec 20 1k 20meg 1
setplot noise1
* 20 points a decade from 1 kHz: point 60 is 1 MHz
let n1mn = onoise_spectrum[60]*1e9
let f60 = frequency[60]
echo "onoise_at_hz = $&f60"
echo "onoise_1mhz_nv = $&n1mn"
setplot noise2
let vn = onoise_total
let dr = 20*log10(0.25/sqrt(2)/vn)
let vnu = vn*1e6
echo "onoise_uvrms = $&vnu"
echo "dr_db = $&dr"

* Vy = +0.4 V at codes 0, +63 and -63 on both knobs (points 1, 2, 3)
foreach point 1 2 3
  set deck = point{$point}.sp
  source $deck
  alter vyop dc = 0.2
  alter vyon dc = -0.2
  set figure = dr_vy_code0_db
  if $point = 2
    alter vsgn dc = 1
    alter vmag dc = 1
    set figure = dr_vy_plus_db
  end
  if $point = 3
    alter vsgn dc = 0
    alter vmag dc = 1
    set figure = dr_vy_minus_db
  end
  noise v(outp,outn) vyp dec 20 1k 20meg 1
  let drv = 20*log10(0.25/sqrt(2)/onoise_total)
  echo "$figure = $&drv"
end
.endc
.end
