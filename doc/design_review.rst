phoquad: design review
======================

The plan was read by reviewers who had no part in it and got only the
specification and the plan; they worked concrete cases by hand and reported
faults with a failing case (R1 to R5). A second reading of the first circuit
as built gave R6 to R8. The change of the Y path to a fixed collector node was
read before it was built, from the specification and doc/design.md alone
(Y1 to Y4). The other rows are repairs asked of the first circuit and the
findings of the crossing and mismatch runs. R9 and T1 to T5 are one reader's
findings on the mismatch run and the trim plan, worked by hand; TR1 to TR10
came from a reviewer who read the specification, doc/design.md, R9, T1 to T5
and the trim circuit's proposal only, before it was built. S1 to S5 and L1 to
L3 are one reader's findings on the trim as it first landed (its CI run on a
clean clone, the DAC and the search), worked by hand except where they name a
run.

"Sign-off run" is the ``signoff run signoff/phoquad.toml`` of .ci/run on a
clean clone of commit 99dcd62 (the drawn core's extracted netlist, C only,
with the other blocks' schematics); "schematic
runs" are the single-bench runs of the Y path change (build/signoff/h1_CORNER);
"core run" is ``signoff run signoff/core.toml`` in the same CI run; "before
layout" is the schematic sign-off run kept in runs/before_layout. "Trim
sign-off run" is the same command of .ci/run on a clean clone of commit
f7d2278, with the trim at the zero code (rows S1 to L3), whose X transconductor is sized for its offset (M2).
"Emitter-resistor sign-off run" is the same command of .ci/run on a clean
clone of commit 1b63d7d, with emitter resistors in the predistortion diodes,
and "base-resistor sign-off run" the same on commit 8bd9db6, with the base
resistors that replaced them (runs/predist_rd.md).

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
     - none needed on the schematic: every row met at every crossing (crossings record of commit a381b6d). On the extracted core every row met where its bench ran. The stability benches first found no operating point at 13 points at fast_slowpass, tt_xcm10 and tt_ycm13 (numerical); with rshunt 1e12 in loops.spice every point converges there (doc/failures.md, Crossings)
     - ``make crossings`` (runs/crossings.md, extracted core; worst converged phase margin 61.7 deg); the four stability benches at the three corners on commit 2052463 (worst x_cm_pm 70.6 deg, tt_ycm13)
   * - M1
     - Mismatch: X-referred offset sigma 20.2 mV (worst 41.3 mV) gives x_thd down to −26.9 dBc (HD2) and product error up to 20.1 %FS at tt
     - serious (not a locked row under mismatch)
     - Cause corrected by R9: each quad pair's own offset, not the X offset, sets the HD2 and the product error, and no X offset trim undoes it. Fix: the per-pair trim (R9, T1 to T5)
     - ``make mismatch`` (runs/mismatch.md, 24 samples, extracted core); the split of each sample's grid (runs/mismatch_split.md, rms 14.6 mV even and 7.9 mV odd, as R9 says); ``make trim-mismatch`` (runs/trim_mismatch.md)
   * - M2
     - After the pair trim the X transconductor's own offset is left (5.57 mV rms over the 24 samples of the first trim record), and one sample's product error stayed at 3.39 %FS
     - serious (the trim record's 3 %FS)
     - the OTA's fold sinks, top sources, tails and input pairs sized for their match (doc/design.md, The X transconductor's offset); no X offset trim
     - runs/xgm_offset.md (``make xgm-offset``: 2.18 mV rms, against 3.81 mV before on the same samples); ``make trim-mismatch`` (runs/trim_mismatch.md)
   * - R9
     - Each quad pair's own offset sets X THD under mismatch: the even term (εA − εB)(1 − x²), rms 14.6 mV of output, outweighs the X offset (7.9 mV at Vy = 0.4 V)
     - serious
     - one trim knob a pair, a voltage between that pair's bases (T1 to T5)
     - runs/mismatch_split.md (the split, reproduced from a 24-sample run on the extracted core: the two terms together predict within 1.4 dB the HD2 of every sample whose HD2 is above −36 dBc, the X offset alone does not); the trim rows in CI and runs/trim_mismatch.md
   * - T1
     - A current at the X input or loads moves x only linearly, and a voltage on shared bases reaches only the Y-odd term
     - serious
     - each pair's bases split from the diode nodes through Rt, the trim current sourced at the base net and returned at the diode node
     - trim_x_thd_27 and trim_product_27 (trim bench: curvatures at Vy = ±0.5 V nulled together); layout/core.tcl draws the four base nets, DRC and LVS clean (core run)
   * - T2
     - A fixed trim voltage leaves ε(1 − T0/T): −29 % of the offset at −40 °C
     - serious
     - PTAT trim current, VT·ln 8 over 8 rppd units, through Rt of the same unit
     - trim_x_thd_m40 and trim_x_thd_85 with the codes found at 27 °C; trim_gain at every corner (trim_ref bench)
   * - T3
     - An offset-binary code has no zero and would cost the untrimmed rows up to 6 dB
     - serious
     - sign and 6 bits, sign-magnitude; zero magnitude switches every unit off
     - every locked row at the zero code at every corner on the extracted core (sign-off run); trim_dac's step and range rows
   * - T4
     - The noise bench ran at Vy = 0 only, and large trim resistors would cost dynamic range
     - minor
     - Rt of 24 rppd units in parallel (22.4 Ω); 13 units (41 Ω) cost 0.75 dB (doc/failures.md, Trim)
     - noise bench: dr_db at the zero code, and dr_vy_code0_db, dr_vy_plus_db, dr_vy_minus_db at Vy = 0.4 V (sign-off run)
   * - T5
     - Mismatch samples find no operating point, and DC points at Vx = 0 fold the X offset into the trim
     - serious
     - one staircase transient a pass with PWL code bits; the curvature in Vx at Vy = ±0.5 V; two codes a knob and a linear solve, then a second pass about the codes found
     - trim bench (tools/trim.tcl, tests/trim.test); residual_even_mv and residual_odd_mv in runs/trim_mismatch.md
   * - TR1
     - The DAC's own noise at full code, times Rt, reaches the output as the base resistors' noise does
     - major
     - PMOS and NMOS unit arrays with long channels, each array's gate line RC-filtered
     - noise bench at Vy = 0.4 V at codes 0, +63 and −63 (dr_vy_code0_db, dr_vy_plus_db, dr_vy_minus_db; sign-off run)
   * - TR2
     - A steering switch whose off side sits at another drain voltage makes the step depend on the sign
     - major
     - steering gates driven rail to rail from the sign and its complement; the search's second pass measures its gains about the codes found, stepped towards their own sign
     - tests/trim.test (sign-dependent gains, both orders); trim rows over the mismatch samples
   * - TR3
     - The trim tracks 2VT only if I·Rt/VT is a resistor ratio and the mirrors hold their ratio
     - major
     - Rt and R1 from one rppd unit (4/8 µm); cascoded reference mirrors
     - trim_gain at every corner (trim_ref bench)
   * - TR4
     - A source-to-return mismatch leaves current in the diodes, an X offset
     - minor
     - source and return arrays of the same unit count and switch sizing
     - trim_dac bench: the current left in the diode node at ±63 (sign-off run)
   * - TR5
     - The DAC's unit and the bit weights were not defined
     - minor
     - unit I/2, the diode two units, bit k 2^k units, repeated instances
     - trim_dac bench: step, full scale and DNL at every corner
   * - TR6
     - The PMOS source sits within about 0.75 V of vdd (85 °C, diode at low current)
     - minor
     - no cascode on the source array, switch and steering sized for tens of millivolts
     - trim_dac bench at slow_hot (3.0 V, 85 °C): full scale within its row
   * - TR7
     - The trim reference has its own zero-current state
     - minor
     - start-up device that falls to a small fraction of I once the loop runs
     - trim_ref bench at every corner: settle time from fast and slow supply ramps, and the start-up device's final current
   * - TR8
     - Power at full code
     - minor
     - the full-code current is about 0.8 mA for both knobs together at 3.3 V
     - power row at the zero code (sign-off run); the full-code figure in the datasheet's trim section
   * - TR9
     - A trim search a sample costs minutes, so CI can hold only a few samples
     - minor
     - three fixed-seed samples in CI, run in parallel; all 24 in ``make trim-mismatch``
     - CI wall time (closing note of the issue); runs/trim_mismatch.md
   * - TR10
     - Ports, model and datasheet did not carry the trim
     - minor
     - 14 trim ports on phoquad, four base ports on core and quad; the datasheet's trim section says which rows are trimmed. The real-number model carries the pair offsets and both trim buses, checked against the design's equations, not yet against a trimmed transistor sample
     - netlisting and every bench; tests/model_trim.test; the comparison with a trimmed transistor sample is listed in signoff/pending (model-trim)
   * - S1
     - The trim's PMOS array and NMOS return copied two reference outputs through undegenerated mirrors: the current left in the diode node had σ 1.03 % of the trim current over 8 samples (worst 1.67 %), 2.5 mV at X at code 38
     - serious
     - trimref one output a DAC; each DAC's NMOS diode fed from a copy of its own PMOS array on the same gate line. Two units first, then 32 units, with the NMOS steering's high level at vcn so that an on NMOS unit sits at its diode's drain voltage (doc/failures.md, Trim)
     - trim_return_match over 8 mismatch samples at tt, limit 0.24 % (1 mV at X): 0.207 % worst (sample 8), 0.012 % best, with each unit array one instance of m units, which carries the MOS's W and L draws whole (0.156 % with the units one for one, in the probe CI of commit 9d38083; doc/design.md, The per-pair trim) (trim sign-off run); trim_return_corners at every corner: 0.066 % worst (fast_cold) (trim sign-off run)
   * - S2
     - The DAC bench held the base nets at vdd − 0.8 V, about 165 mV more headroom than the hot, low-current diode leaves
     - major
     - trim_dac holds the diode nodes at vdd − 0.66 V at every corner and prints the full-scale loss there
     - trim_range and trim_dnl at every corner, slow_hot included: trim_dnl 8.8e-5 LSB at slow_hot (1.0e-4 worst, fast_hot), trim_step 0.173 mV worst (fast_hot), trim_range 9.05 mV at tt, where it is judged; the full-scale loss at slow_hot 0.20 % (trim_dac's fs_loss_pct) (trim sign-off run)
   * - S3
     - The series switch ahead of the steering tied each off bit's node to one side of each pair: the untrimmed x_thd lost 2.2 dB at tt, with HD2 −66.9 dBc
     - serious
     - no series switch: each bit's steering devices take decoded levels (NAND of sign and bit, and their complements), so an off bit has both steering devices off. That left x_thd 1.0 dB short at tt and 1.3 dB at the worst corner: Rt itself cost about 0.6 dB (−59.72 dBc at tt with an ideal DAC in place, extracted core). Then a base resistor in each predistortion diode (RDP, RDN: 418 Ω of rppd, drawn at the ends of the diode row) balances, as Rd/β, the quad's larger ohmic drop, to which Rt had added; an emitter resistor of 0.89 Ω did the same on the C-only view but was of the size of the wiring that view leaves out (doc/failures.md, Trim; runs/predist_rd.md). The trim's own cost is paid from the margin that the base resistors add
     - x_thd at the zero code on the extracted core: −62.73 dBc at tt, −59.964 dBc worst (slow_hot), HD2 −101.5 dBc at most (base-resistor sign-off run), against −60.34 dBc at tt and −59.06 dBc worst (fast_hot) before the trim (sign-off run); −59.313 and −57.77 dBc before the base resistors (trim sign-off run)
   * - S4
     - A code past ±63 stopped the search, so the bus fault gave no figure and was not counted as caught
     - major
     - the search clamps at ±63 in both passes and names the clamped knob; the bus fault is aimed at trim_top, a code staircase through the multiplier's own trim ports without mismatch
     - tests/trim.test (past-range, past-range-negative); the trim_bus_order fault fails trim_top_bits (31.0 LSB against its 0.5, trim sign-off run)
   * - S5
     - CI took 68 minutes on 8 cores and 339 minutes of CPU
     - serious
     - shorter steps and windows where a check showed the figure unmoved (runs/bench_steps.md, first to third and fifth rounds), the DAC's unit arrays as m instances (fourth round), KLU for the whole multiplier's transients and shorter x_ft and startup windows (sixth round), two trim samples in CI with their checks side by side, the 24 in ``make trim-mismatch``, the bus fault on a short bench
     - .ci/run on a clean clone (base-resistor sign-off run): 622 s of wall time and 3215 s of CPU, against 1800 s and 9000 s (the emitter-resistor sign-off run: 667 s and 3485 s; runs/bench_steps.md, eighth round). The trim sign-off run of nearly the same decks had taken 1503 s and 8995 s on the machine of an earlier session; the budget holds with 5785 s to spare on this machine; scaled to that earlier machine the run would come to about 7000 to 9000 s (the record's eighth round)
   * - L1
     - trim_ref_settle allowed 10 µs, where the search reads its first point at 5.8 µs and x_thd's window opens at 7 µs
     - minor
     - 4 µs from the end of a 1 µs ramp; the return copy's 32 gates then made it miss (4.29 µs at slow_cold), and RFP was halved (doc/failures.md, Trim)
     - trim_ref_settle at every corner: 3.38 µs worst (slow_cold) (trim sign-off run)
   * - L2
     - The datasheet said that no current flows at the zero code
     - minor
     - the datasheet gives the zero-code current: about 0.50 mA from vdd (trimref and each DAC's 32-unit return copy with its bias)
     - power row at tt, at the zero code: 16.04 mW (at most 18) (trim sign-off run)
   * - L3
     - trimdac and trimref carried no estimated wire loads
     - minor
     - cparasitic loads on their gate lines and outputs, as on every schematic leaf
     - trim_ref and trim_dac at every corner (trim sign-off run)
   * - D1
     - The documents did not say that x_feedthrough reads the output's 1 MHz component, nor that dynamic_range is read at Vy = 0
     - minor
     - stated in the row text, the README's status and the datasheet
     - none (documents)
