phoquad: design review
======================

The plan was read by reviewers who had no part in it and got only the
specification and the plan; they worked concrete cases by hand and reported
faults with a failing case (R1 to R5). A second reading of the first circuit
as built gave R6 to R8. The change of the Y path to a fixed collector node was
read before it was built, from the specification and doc/design.md alone
(Y1 to Y4). The other rows are repairs asked of the first circuit and the
findings of the crossing and mismatch runs.

"Sign-off run" is the ``signoff run signoff/phoquad.toml`` of .ci/run on a
clean clone of commit 99dcd62 (the drawn core's extracted netlist, C only,
with the other blocks' schematics; the run named in the README); "schematic
runs" are the single-bench runs of the Y path change (build/signoff/h1_CORNER);
"core run" is ``signoff run signoff/core.toml`` in the same CI run; "before
layout" is the schematic sign-off run kept in runs/before_layout.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run (figure)
   * - R1
     - Predistortion at equal current density leaves the quad's ohmic error: HD3 about −40 dBc at tt
     - serious
     - diode area : quad-device area = Ix : Iy (6 and 8 units), centred by a sweep
     - ``make sweep`` (runs/predist_sweep.md: 6 units best at the worst corner, −61.5 dBc slow_cold); x_thd and k_scale at every corner (sign-off run)
   * - R2
     - A single-pair FD OTA cannot force Vx across Rx; a pair seeing all of Vx clips
     - serious
     - xp paired with a, xn with b; X common-mode loop holds (a+b)/2 at 0.9 V
     - x_thd, dc_grid, stab_x and stab_xcm at every corner (sign-off run)
   * - R3
     - NMOS body effect left out of the headroom stacks; the Y pair's VCB reached −0.53 V at slow_cold
     - serious
     - vicm_x = 0.9 V; Y collector held at a fixed voltage (Y path change)
     - ``make vce-table`` (runs/vce_table.md: largest VCE 1.258 V at full scale, Y pair VCB −0.15 to −0.18 V); npn_vce at every corner (sign-off run)
   * - R4
     - Offset budget for X feedthrough did not hold with the kit's mismatch
     - serious
     - 25 Y pair units a side, degenerated tails and fold mirrors, common-centroid layout
     - x_ft over 24 samples: 42.97 dB worst (sign-off run); 43.15 dB before layout
   * - R5
     - The bias loop has a stable zero-current state
     - serious
     - start-up injector on the mirror and cascode gates
     - startup at every corner, vref with the supply and 10 µs late (sign-off run)
   * - R6
     - The Y collector window closed past full scale: VCE 1.55 V at 1.5× full scale, fast_cold
     - robustness
     - common-gate fold with its own collector sources
     - dc_wide bench in ``make vce-table``: largest VCE 1.388 V at 1.5× full scale on both inputs, slow_cold (runs/vce_table.md)
   * - R7
     - Y THD 15 dB worse than the Y pair's own HD3, cause not shown
     - serious (2.4 dB margin)
     - split bench: the PMOS fold mirror cost 8 to 10 dB at 10 MHz; removed by the common-gate fold
     - runs/y_split.md; y_thd −58.76 dBc tt, worst −56.97 dBc slow_hot (sign-off run); −59.13 and −57.44 dBc before layout
   * - R8
     - 2 Ω of unmatched metal in the diode emitter lines costs HD3 of about −52.6 dBc
     - serious after layout
     - diode and quad emitter straps mirror-symmetric and short: about 0.2 Ω unmatched on the diode plates, against RE/8 = 3.6 Ω (estimated from the drawn metal, not extracted as resistance)
     - x_thd on the extracted core: −60.34 dBc tt, worst −59.06 dBc fast_hot (sign-off run); −60.45 and −59.16 dBc before layout
   * - Y1
     - The common-gate device's VSG moves the collector with the signal; VCB −0.25 V at the full-scale peak at Vov 0.25 V
     - minor
     - common-gate Vov about 0.15 V (368/0.5 µm), Ir·Rr 1.04 V
     - runs/vce_table.md (VCB −0.15 to −0.18 V at full scale)
   * - Y2
     - X feedthrough at −35.3 dB by estimate with small collector-source resistors and halved fold degeneration
     - serious (estimate)
     - collector-source rppd 488 µm² a side; fold mirrors 144 µm² over 286 µm² of rppd
     - x_ft worst of 24: 42.97 dB (sign-off run)
   * - Y3
     - A replica PMOS with its bulk at vdd puts the collector at vdd − 1.5 V
     - minor
     - the replica in its own n-well tied to its source
     - drawn so in layout/core.tcl; LVS match (core run)
   * - Y4
     - The NMOS fold diode stack is 1.55 to 1.68 V, leaving 33 mV of margin to the common-gate device
     - minor
     - covered by Y1's fix (collector at vdd − 1.04 V)
     - dc_wide at every corner (runs/vce_table.md); y_thd at every corner
   * - P1
     - Stability shown at idle only
     - serious
     - stab_x, stab_xcm and stab_ocm also print pm_deg at Vx = ±0.5 V with Vy = +0.5 V
     - every printed pm_deg judged (sign-off run); runs/crossings.md
   * - P2
     - ocmfb and other schematic leaves had no estimated wire load
     - minor
     - cparasitic on the internal nets of every leaf that stays schematic; the core has its extraction
     - every row of the sign-off run
   * - P3
     - Unused ports (bias vref, xvi vdd)
     - minor
     - removed, with the levels above and the benches
     - netlisting and every bench
   * - C1
     - Crossings: ff at 3.0 V hot, sf and fs cold, passives against transistors, input common modes
     - check
     - none needed on the schematic: every row met at every crossing (crossings record of commit a381b6d). On the extracted core every row met where its bench ran, but the stability benches found no operating point at 13 points at fast_slowpass, tt_xcm10 and tt_ycm13 (numerical; open, signoff/pending crossing-stab-op)
     - ``make crossings`` (runs/crossings.md, extracted core; worst converged phase margin 61.7 deg)
   * - M1
     - Mismatch: X-referred offset sigma 20.2 mV (worst 41.3 mV) gives x_thd down to −26.9 dBc (HD2) and product error up to 20.1 %FS at tt
     - serious (not a locked row under mismatch)
     - open, listed in signoff/pending (mismatch-x-offset). Cause shown by analysis against the run (doc/failures.md, Mismatch): the kit's per-instance npn area draw in the diode pair and quad, scaled by the predistortion's atanh; needs about 20 times the instances or an X offset trim
     - ``make mismatch`` (runs/mismatch.md, 24 samples, extracted core; the schematic's run gave sigma 24 mV, −27.3 dBc)
