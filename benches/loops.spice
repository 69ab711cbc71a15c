* loops: phoquad with each feedback loop's boundary net brought out in two
* ends, for the stability benches (hand-written; the same blocks and nets as
* spice/phoquad.spice).  The driver end is *_d, the load end *_l:
*   X loop            og_p, og_n  (xota -> xvi)
*   X common mode     cmc         (xcmfb -> xota)
*   output common mode ltg        (ocmfb -> the quad's load-top PMOS)
*   bias loop         pg          (biasamp -> the pass device in bias)
* A bench joins every pair with a 0 V source but the one its probe breaks.
.include spice/xgm.spice
.include spice/core.spice
.subckt loops vdd vss vref xp xn yp yn outp outn
+ ogp_d ogp_l ogn_d ogn_l cmc_d cmc_l ltg_d ltg_l pg_d pg_l
xbias  vdd vss ibx iby iota ixcm iocm vcmx pg_l fb ibamp bias
xbamp  vdd vss vref fb pg_d ibamp biasamp
xota   vdd vss xp xn a b ogp_d ogn_d cmc_l iota xota
xxcm   vdd vss a b vcmx cmc_d ixcm xcmfb
xxvi   vss ogp_l ogn_l a b bp bn ibx xvi
xcore  vdd vss bp bn yp yn outp outn ltg_l cm iby bpa bna bpb bnb core
xocm   vdd vss cm ltg_d iocm ocmfb
.ends loops

* The bench around it: supplies, inputs at their common modes (Vx = Vy = 0
* unless a bench sets vx, vy; xcm and ycm are the X common mode and the Y
* common mode's drop below vdd, which a corner's params can move), output loads.
.param vx=0 vy=0 xcm=0.9 ycm=1.2
vdd  vdd 0 {vdd}
vdl  vdl 0 {vdd}
vref vref 0 1.2
vxp  xps 0 {xcm+vx/2}
vxn  xns 0 {xcm-vx/2}
rxp  xps xp 50
rxn  xns xn 50
vyp  yps 0 {vdd-ycm+vy/2}
vyn  yns 0 {vdd-ycm-vy/2}
ryp  yps yp 50
ryn  yns yn 50
xdut vdd 0 vref xp xn yp yn outp outn ogp_d ogp_l ogn_d ogn_l cmc_d cmc_l ltg_d ltg_l pg_d pg_l loops
xlp  outp vdl 0 outload
xln  outn vdl 0 outload
* Solver: the default sparse solver finds no operating point for the core's
* extracted netlist at fast_cold; KLU finds it at every corner
* (doc/failures.md).  rshunt holds the X loop's operating point at tt
* with the larger OTA of the X offset fix, as in x_bw.
.option klu rshunt=1e12
