* phoquad: linearized four-quadrant multiplier, top level (hand-written).
* Vout = K * Vx * Vy with K = 2*RL/(Ix*Rx*Ry_eff) = 1/V; full scale is +-0.5 V
* differential at each input, so the full-scale product is 0.25 V differential.
*
* Ports: vdd vss   supply 3.0 to 3.6 V, ground
*        vref      1.2 V bench reference (a gate load only)
*        xp xn     X input, 0.9 V common mode (gain-control voltage)
*        yp yn     Y input, vdd - 1.2 V common mode (the IF signal)
*        outp outn product output, vdd - 0.70 V common mode
*        ta6..ta0  trim code of quad pair A (static levels, vss or vdd): ta6 the
*        tb6..tb0  sign, high for positive; the rest the magnitude, ta5 the MSB.
*                  Pair B's code on tb6..tb0.  All at vss: no trim.
*
* Blocks (doc/design.md): the bias (bias + biasamp) hands every block its
* current; the X transconductor (xgm) turns Vx into Ix +- Vx/Rx in the
* predistortion diodes, whose emitters bp/bn drive the quad's bases; the Y
* transconductor folds Iy +- Vy/Ry_eff into the quad's emitters; ocmfb holds the
* output common mode through the load-top PMOS gate ltg.  Each quad pair has
* its own base nets (bpa/bna, bpb/bnb), fed from bp/bn through its trim
* resistors; its trim DAC pushes a PTAT current into one of them and takes it
* back at bp or bn, so the diodes carry none of it.  trimref hands each DAC
* its PTAT current on one net (ipa, ipb); the DAC makes its own return from it.
.include spice/xgm.spice
.include spice/core.spice

.subckt phoquad vdd vss vref xp xn yp yn outp outn
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
* bias loop: biasamp forces vref on fb (top of Rref) through the pass gate pg
xbias  vdd vss ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd vss vref fb pg ibamp biasamp
* X transconductor and the core (predist, ygm, quad)
xxgm   vdd vss xp xn bp bn vcmx iota ixcm ibx xgm
xcore  vdd vss bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb core
* per-pair trim: PTAT reference and one DAC a pair
xtref  vdd vss ipa ipb trimref
xtda   vdd vss ipa ta6 ta5 ta4 ta3 ta2 ta1 ta0 bpa bna bp bn trimdac
xtdb   vdd vss ipb tb6 tb5 tb4 tb3 tb2 tb1 tb0 bpb bnb bp bn trimdac
* output common-mode loop
xocm   vdd vss cm ltg iocm ocmfb
.ends phoquad
