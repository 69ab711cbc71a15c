* phoquad: linearized four-quadrant multiplier, top level (hand-written).
* Vout = K * Vx * Vy with K = 2*RL/(Ix*Rx*Ry_eff) = 1/V; full scale is +-0.5 V
* differential at each input, so the full-scale product is 0.25 V differential.
*
* Ports: vdd vss   supply 3.0 to 3.6 V, ground
*        vref      1.2 V bench reference (a gate load only)
*        xp xn     X input, 0.9 V common mode (gain-control voltage)
*        yp yn     Y input, vdd - 1.2 V common mode (the IF signal)
*        outp outn product output, vdd - 0.70 V common mode
*
* Blocks (doc/design.md): the bias (bias + biasamp) hands every block its
* current; the X transconductor (xgm) turns Vx into Ix +- Vx/Rx in the
* predistortion diodes, whose emitters bp/bn drive the quad's bases; the Y
* transconductor folds Iy +- Vy/Ry_eff into the quad's emitters; ocmfb holds the
* output common mode through the load-top PMOS gate ltg.
.include spice/xgm.spice
.include spice/core.spice

.subckt phoquad vdd vss vref xp xn yp yn outp outn
* bias loop: biasamp forces vref on fb (top of Rref) through the pass gate pg
xbias  vdd vss ibx iby iota ixcm iocm vcmx pg fb ibamp bias
xbamp  vdd vss vref fb pg ibamp biasamp
* X transconductor and the core (predist, ygm, quad)
xxgm   vdd vss xp xn bp bn vcmx iota ixcm ibx xgm
xcore  vdd vss bp bn yp yn outp outn ltg cm iby core
* output common-mode loop
xocm   vdd vss cm ltg iocm ocmfb
.ends phoquad
