# phoquad

phoquad is transistor-level IP for IHP SG13G2: a linearized four-quadrant
multiplier for the IF strip of a radio receiver, where it serves as the
gain-control and product-detector core. It forms Vout = K·Vx·Vy with K = 1/V
from two differential inputs of ±0.5 V full scale, on one 3.0 to 3.6 V supply
from −40 to 85 °C. Its X input is linearized by inverse-tanh predistortion: an
OTA-driven transconductor turns Vx into currents Ix ± Vx/Rx in a
diode-connected npn pair whose emitter voltages drive the upper quad of a
Gilbert cell and undo its tanh; the Y input is an rppd-degenerated npn pair
whose currents are folded into the quad's emitters. K = 2RL/(Ix·Rx·Ry_eff)
rests on rppd ratios, a mirror ratio and the Y pair's re. Everything is the
kit's devices: npn13G2, sg13_hv MOS, rppd and cmim.

## Block diagram

```
            vref 1.2 V
               |
   +--------- bias ---------+   biasamp forces vref across Rref (rppd) through
   |   Iref = 1.2 V / Rref  |   an NMOS pass device; cascode mirrors hand every
   +--+-----+-----+-----+---+   block its current (ibx iby iota ixcm iocm ibamp)
      |     |     |     |
 xp --+   [xota]--og-->[xvi]--Ix±Vx/Rx--> [predist] --ΔV = 2VT·atanh(x)--+
 xn --+  (xp vs a,  |  (followers, Rx, sinks)   (diode pair at vdd)       |
         xn vs b)   +--a,b back to xota; (a+b)/2 to xcmfb -> cmc          v
                                                      outp <-- [quad] <-- Iy±Vy/Ry_eff
 yp --+                                               outn <--   |  ^       (folded)
 yn --+---------------------- [ygm] -------------------------------+  | ltg
        (Y pair + Ry, degenerated tails; each collector fed by its own   [ocmfb]
         PMOS source and held by a common-gate PMOS, then degenerated
         NMOS fold mirrors into the quad emitters)

 ta6..ta0, tb6..tb0 --> [trimdac] x2 <-- [trimref]   each quad pair's bases sit on
   (sign, magnitude)     PTAT current   I = VT ln 8/R1  their own nets, tied to bp/bn
                         into one base net of its pair through Rt; the current
                         returns at bp or bn, so the diodes carry none of it
```

Leaf cells (xschem, `xschem/`): xota, xcmfb, xvi (the X transconductor,
`spice/xgm.spice`); predist, ygm, quad (the core, `spice/core.spice`); ocmfb;
biasamp, bias; trimref, trimdac (the per-pair trim). The top level is
`spice/phoquad.spice` (`phoquad vdd vss vref xp xn yp yn outp outn ta6 ... ta0
tb6 ... tb0`; all trim bits low is no trim). Ports, bias currents and loop
boundaries: [doc/design.md](doc/design.md).

## Results

From .ci/run on a clean clone of commit 1f0c752 on 2026-12-26 (914 s of
wall time and 4765 s of CPU, user plus system, on the 8-core machine with
nothing else running and an empty HOME; the budget is 1800 s and 9000 s),
which ran `signoff run signoff/phoquad.toml` (its build/signoff/phoquad) and
`signoff run signoff/core.toml`; both ended **SIGNOFF PASS**, the clone sat
beside the locked table's owner copy (so the lock check compared it: 2 of 2
passed), the Tcl tests passed (115), and `make typical` ran on the same
checkout. The circuit, netlist and layout are those of commit 8bd9db6, whose
run in an earlier session gave the same figures in 622 s of wall time and
3215 s of CPU; the same kind of run of commit f7d2278 had taken 1503 s and
8995 s on the machine of another session, with decks that have changed little
since (runs/bench_steps.md, eighth round). The table was
generated from that run by `tclsh scripts/results_table.tcl
build/signoff/phoquad runs/before_layout`; the datasheet (doc/datasheet.md)
comes from the same run.

The multiplier is the trimmed design. The specification's rows are judged at
the zero code (all trim bits low), which is exactly no trim current; the
trim rows (trim_*) are the project's own. trim_x_thd_* and trim_product_*
judge two fixed-seed mismatch samples at tt, whose codes the trim bench found
at 27 °C from DC points; `make trim-mismatch` runs the same bench on 24 samples
(runs/trim_mismatch.md, below).

"Worst" is the worst of the five corners (tt, slow_cold, slow_hot, fast_cold,
fast_hot), and for the row with no limit its range; x_feedthrough, the
output's 1 MHz component, is the worst of 24 mismatch samples at tt and
trim_return_match of 8. "Extracted core" is
the drawn core's extracted netlist (C only) with the other blocks' schematics;
signoff's own log calls these rows "met on the schematic", because the other
blocks are schematics. noise and the plain quad run on the core's schematic
(KLU, which the extracted core needs for its operating point, has no .noise in
ngspice 45), and trim_ref, trim_dac and trim_return on the trim cells alone.
C-only extraction leaves the DC rows (k_scale, npn_vce, product, power) as on
the schematic. The last two columns are the schematic run before the layout
and before the trim (runs/before_layout), so the cost of both shows: about
15 MHz of y_bw, 5 degrees of output common-mode margin, 1.6 mW of power (the
trim reference and the DACs' return copies at the zero code). x_thd is better
than before the layout and the trim (−62.73 against −60.451 dBc at tt):
the base resistors of the predistortion diodes (runs/predist_rd.md) balance
the ohmic drops that the trim resistors and the quad left. The X transconductor sized for its offset
(doc/design.md) accounts for the X rows' other moves: x_loop_pm 68.2 against
82.1 degrees worst, x_cm_pm 67.0 against 56.8, x_bw 38.8 against 28.4 MHz. model_agreement compares the real-number model
(model/phoquad.sv), fitted from block runs at each corner, with the whole
multiplier's transistors. dynamic_range, x_thd_stretch and x_thd_plain_quad
are the specification's stretch rows.

| Row | Limit | tt | Worst (where) | Status | Netlist | Schematic before layout: tt | worst |
|---|---|---|---|---|---|---|---|
| x_thd | at most -45 dBc | -62.73 dBc | -59.964 dBc (slow_hot) | met | extracted core | -60.451 dBc | -59.155 dBc (fast_hot) |
| y_thd | at most -45 dBc | -58.602 dBc | -56.824 dBc (slow_hot) | met | extracted core | -59.132 dBc | -57.435 dBc (slow_hot) |
| k_scale | at least 0.92, at most 1.08 1/V | 1.00532 1/V | 1.0208 1/V (fast_cold) | met | extracted core | 1.00016 1/V | 0.9801 1/V (slow_hot) |
| y_bw | at least 40 MHz | 124.056 MHz | 109.29 MHz (slow_hot) | met | extracted core | 140.197 MHz | 123.44 MHz (slow_hot) |
| x_bw | at least 10 MHz | 62.1228 MHz | 38.788 MHz (slow_hot) | met | extracted core | 40.6852 MHz | 28.418 MHz (slow_hot) |
| x_feedthrough | at least 36 dB | — | 42.593 dB (tt sample 24) | met | extracted core | — | 43.152 dB (tt sample 23) |
| x_loop_pm | at least 55 deg | 72.0953 deg | 68.159 deg (fast_cold) | met | extracted core | 83.6951 deg | 82.082 deg (fast_cold) |
| x_cm_pm | at least 45 deg | 70.596 deg | 67.042 deg (fast_cold) | met | extracted core | 61.731 deg | 56.785 deg (fast_cold) |
| out_cm_pm | at least 45 deg | 76.608 deg | 74.617 deg (slow_cold) | met | extracted core | 81.6214 deg | 79.247 deg (slow_cold) |
| bias_pm | at least 45 deg | 73.6484 deg | 70.482 deg (fast_hot) | met | extracted core | 73.6482 deg | 70.482 deg (fast_hot) |
| power | at most 18 mW | 16.0349 mW | 16.035 mW (tt) | met | extracted core | 14.3882 mW | 14.388 mW (tt) |
| npn_vce | at most 1.5 V | 1.16945 V | 1.2576 V (slow_cold) | met | extracted core | 1.16945 V | 1.2576 V (slow_cold) |
| product_tt | at most 3 %FS | 0.337077 %FS | 0.33708 %FS (tt) | met | extracted core | 0.196041 %FS | 0.19604 %FS (tt) |
| product | at most 10 %FS | 0.337077 %FS | 2.0671 %FS (fast_cold) | met | extracted core | 0.196041 %FS | 2.0696 %FS (slow_hot) |
| startup | at most 20 us | 0.962815 us | 1.5847 us (slow_hot) | met | extracted core | 0.963306 us | 1.5843 us (slow_hot) |
| model_agreement | at most 2 %FS | 0.00788448 %FS | 0.013772 %FS (slow_cold) | met | extracted core | — | — |
| dynamic_range | at least 62 dB | 69.0223 dB | 68.435 dB (slow_hot) | met at Vy = 0 (stretch); missed with Vy at full scale and Vx at 0 | schematic | 69.4341 dB | 68.751 dB (slow_hot) |
| x_thd_stretch | at most -55 dBc | -62.73 dBc | -59.964 dBc (slow_hot) | met (stretch) | extracted core | -60.451 dBc | -59.155 dBc (fast_hot) |
| x_thd_plain_quad | no limit dBc | -32.02 dBc | -32.512 to -31.827 dBc (range) | measured (stretch) | schematic | -32.011 dBc | -32.5 to -31.821 dBc (range) |
| trim_drift | at least -1.5, at most 1.5 % | 2.36788e-10 % | -1.0292 % (fast_cold) | met | schematic | — | — |
| trim_ref_settle | at most 4 us | 2.91574 us | 3.3825 us (slow_cold) | met | schematic | — | — |
| trim_ref_settle_slow | at most 10 us | 0.0 us | 0 us (tt) | met | schematic | — | — |
| trim_ref_startup_off | at most 0.1 % | 1.11162e-08 % | 1.2157e-06 % (fast_hot) | met | schematic | — | — |
| trim_step | at most 0.2 mV | 0.143636 mV | 0.17298 mV (fast_hot) | met | schematic | — | — |
| trim_range | at least 8 mV | 9.04909 mV | 9.0491 mV (tt) | met | schematic | — | — |
| trim_dnl | at most 0.5 LSB | 4.43272e-05 LSB | 0.00010033 LSB (fast_hot) | met | schematic | — | — |
| trim_return_match | at most 0.24 % | — | 0.20715 % (tt sample 8) | met | schematic | — | — |
| trim_return_corners | at most 0.24 % | 0.0444475 % | 0.06631 % (fast_cold) | met | schematic | — | — |
| trim_top_bits | at most 0.5 LSB | 0.0318369 LSB | 0.031837 LSB (tt) | met | extracted core | — | — |
| trim_top_sign | at most 0.5 LSB | 0.0109344 LSB | 0.010934 LSB (tt) | met | extracted core | — | — |
| trim_x_thd_27 | at most -45 dBc | — | -59.977 dBc (tt sample 2) | met | extracted core | — | — |
| trim_x_thd_m40 | at most -45 dBc | — | -58.657 dBc (tt sample 2) | met | extracted core | — | — |
| trim_x_thd_85 | at most -45 dBc | — | -59.12 dBc (tt sample 2) | met | extracted core | — | — |
| trim_product_27 | at most 3 %FS | — | 1.8646 %FS (tt sample 1) | met | extracted core | — | — |
| trim_product_m40 | at most 10 %FS | — | 3.4089 %FS (tt sample 1) | met | extracted core | — | — |
| trim_product_85 | at most 10 %FS | — | 1.9306 %FS (tt sample 2) | met | extracted core | — | — |

The three circuit faults (tests/faults/) were caught in the same run: the
X-path slip of the follower drains and the Rx width slip by product_tt
(200.29 and 24.72 %FS), and the trim bus's bit order at the top level by
trim_top_bits (31.0 LSB against its 0.5). The core's
layout fault was caught by signoff/core.toml.

The 24-sample trim record, runs/trim_mismatch.md (`make trim-mismatch` at
commit 30aee16, the base-resistor design; tt, extracted core), has every
sample holding: after trim at 27 °C the worst X THD reads −56.63 dBc, and
with the codes found at 27 °C −57.10 dBc at −40 °C and −54.35 dBc at 85 °C,
where the untrimmed samples fell to −28.9 dBc. The product error after trim
is 0.59 to 2.56 %FS at 27 °C. The X offset that the pair trim does not reach
is 2.20 mV rms over the 24 (5.57 mV before the X transconductor was sized for
it, doc/design.md). The record made on commit 2052463, before the base
resistors, read −54.81, −55.80 and −53.67 dBc and 2.53 %FS worst.

Open items stand in signoff/pending, which CI prints: the real-number model's
trim, which follows the design's equations but was never compared with a
trimmed transistor sample (model-trim). `signoff run signoff/phoquad.toml
--release`, run in a clean clone of commit 1b63d7d (the emitter resistors that
the base resistors replaced) beside the locked table's owner copy (so the lock
check compared it: 2 of 2 passed), ended SIGNOFF PASS phoquad: 3 passed (spec
33 of 33, faults 3 of 3; 602 s of wall time); it was not rerun on the
base-resistor design.

### The drawn core

![core layout](doc/core_layout.png)

`layout/core.tcl` draws predist, ygm and quad as one cell, 80,771 µm²
(core.area_um2; 66,468 µm² before the trim's split bases). The quad is four
rows of eight units whose emitter rows (ep, en, en, ep) and ABBA columns share
one centroid, each pair's base tracks run on their own nets (bpa and bna on
the ep rows, bpb and bnb on the en rows), the 96 trim resistor units lie in
eight rows between the quad and the diodes with both pairs' banks alternating
and mirrored about the axis, the diode units are interleaved in one row with
the four base resistor units (rppd) beside its ends, the 50 Y
pair units sit about one centre with Ry in
the middle, and the collector sources, tails and fold mirrors are
interdigitated arrays with dummies at their ends. `signoff run
signoff/core.toml` (same CI run) passed: zero DRC errors, an LVS match, the
layout fault caught, and the core's own row, its Y-to-output bandwidth with
the diode pair fed from bench sinks (limit 40 MHz, the project's own).

## Tools this project needs

- `signoff`, the sign-off command installed on this machine (`signoff help`).
  It is the project's sign-off: only a run whose last line is **SIGNOFF PASS**
  is signed off. SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, the project's list of open items, which CI prints.
- ngspice 45 (with the kit's OSDI models), xschem, Magic, Netgen, KLayout's
  Python module, Icarus Verilog (the real-number model), Tcl 8.6 with tcltest
  and tcllib, GNU make, gnuplot (`make plots` only), and the IHP SG13G2 kit
  under `$PDK_ROOT` (default /opt/pdk).

## Two commands

    make typical   # runs the multiplier at typical: prints K, product error, X and Y THD
    make test      # the Tcl tests, then `signoff run` on each configuration in signoff/

`make typical` takes about five minutes on three cores, and `make test` far
longer (runs/bench_steps.md lists the CPU time of each bench).

Both netlist the xschem cells first (`make netlist`, into build/); `make test`
also draws the core from layout/core.tcl (`make layout`). `.ci/run` installs
what it uses and runs `make test`. Other targets, each writing its record in
runs/ (outside CI):

| Target | Record |
|---|---|
| `make sweep` | the predistortion diode-size sweep (design review R1) |
| `make vce-table` | every npn block's VCE and VCB at every corner, at full scale and at 1.5× full scale |
| `make crossings` | each block's shortest bench at the crossing corners |
| `make mismatch` | 24 fixed-seed samples at tt of dc_grid, x_thd, y_thd, x_ft |
| `make trim-mismatch` | the trim bench on the same 24 samples, with x_thd and the product error before and after trim at 27, −40 and 85 °C (runs/trim_mismatch.md) |
| `make xgm-offset` | the X transconductor's own offset on 24 fixed-seed samples, split by device group (runs/xgm_offset.md) |
| `make linearity` | the real-number model's 41 × 41 DC map and THD against level, with and without the predistortion, at tt, fast_hot and slow_hot |
| `make overload` | recovery from 150 % of full scale on either input, at the five corners |
| `make area` | device area of every leaf cell (`CORE_AREA_UM2=N` adds the whole IP's estimate) |
| `make plots` | the datasheet's curves at tt (doc/*.png, with gnuplot) and the layout picture |
| `make datasheet` | doc/datasheet.md from doc/datasheet.in.md, one CI run's signoff folders (`RUN=`, `CORE_RUN=`, `RUN_NAME=`) and the records |

## Where things are

| Path | What |
|---|---|
| xschem/ | the eleven leaf cells, one a file |
| layout/ | core.tcl, the Magic script that draws the core (`make layout`), extblock.py (rppd markers), png.py (picture), layout.mk |
| spice/ | the levels above, hand-written: xgm, core, phoquad |
| model/ | phoquad.sv, the real-number model (with the pair offsets and both trim buses), and its Icarus testbenches: tb_grid (the model bench's DC grid), tb_sweep, tb_trim (the trim search on the model) |
| benches/ | the sign-off benches (plain ngspice decks), their fixture and the loop-gain probe; benches/model/ the model's block decks and DC grid; benches/datasheet/ the curve and overload decks (datasheet.toml); benches/crossings/ the crossing corners; benches/blocks/ the block benches used while designing; benches/trim/ the trim cells' benches and the trim search deck |
| tools/ | product measurements: thd.tcl (THD from ngspice's fourier table), vce.tcl (largest npn VCE over the DC grid); model.tcl (the model bench: block runs, fit.tcl's fit, the model against the transistors); trim.tcl (the trim bench: finds a sample's trim codes from DC points at 27 °C, then runs x_thd's stimulus and the DC grid at them at 27, −40 and 85 °C) |
| tests/ | tcltest tests of the tools; tests/cases/ their inputs |
| signoff/ | phoquad.toml (the configuration), core.toml (the drawn core: DRC, LVS, its own row), phoquad.limits.toml (the specification's locked table, an equal copy), pending (open items) |
| tests/faults/ | the planted faults, patches that signoff applies to a copy |
| scripts/ | Tcl run scripts: typical, the predistortion sweep, the VCE table, crossings, mismatch, the mismatch split (split.tcl), the trimmed mismatch run, linearity, overload, area, plots (with plots.gp), the README's results table and the datasheet |
| runs/ | recorded sweeps and tables, each saying the command that made it; linearity_map_CORNER.csv the model's whole 41 × 41 DC map; before_layout the schematic sign-off run before the layout |
| doc/ | datasheet.md (generated from datasheet.in.md), design.md (blocks and ports), design_review.rst (design-review findings and their tests), failures.md (design-failure log), the datasheet's PNG plots |
