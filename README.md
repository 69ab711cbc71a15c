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

The per-pair trim (later commits, doc/design.md "The per-pair trim") changed
the circuit after the run below, and no whole sign-off run of the trimmed
design has passed yet (signoff/pending). The table is therefore the design
before the trim. From the one CI run of the trimmed design that reached its
trim rows (a clean clone of commit b5eacb4, extracted core), the project's own
trim rows were met on its three fixed-seed samples at tt:

| Row | Limit | Worst of 3 samples | Netlist |
|---|---|---|---|
| trim_x_thd_27 | at most -45 dBc | -56.949 dBc (sample 3) | extracted core |
| trim_x_thd_m40 | at most -45 dBc | -57.604 dBc (sample 3) | extracted core |
| trim_x_thd_85 | at most -45 dBc | -55.954 dBc (sample 2) | extracted core |
| trim_product_27 | at most 3 %FS | 2.2732 %FS (sample 1) | extracted core |
| trim_product_m40 | at most 10 %FS | 2.6956 %FS (sample 1) | extracted core |
| trim_product_85 | at most 10 %FS | 3.5596 %FS (sample 1) | extracted core |

That run's DAC (the switch after the steering) failed the operating point of
y_bw, x_bw, power and noise at several corners and was reverted; the
reverted DAC costs the untrimmed x_thd 2.2 dB at tt (doc/failures.md, Trim).
The 24-sample trim record (`make trim-mismatch`) has not been made. With the
reverted DAC, `signoff sim signoff/phoquad.toml y_bw x_bw power noise
trim_dac` on commit 2c7f9bb met y_bw (109.3 MHz worst, slow_hot), x_bw
(27.9 MHz, slow_hot), power (14.69 mW) and every trim_dac row at every
corner; noise found no operating point at fast_cold and fast_hot.

From .ci/run on a clean clone of commit 99dcd62 on 2026-12-24 (1216 s wall,
with `make plots` running beside it; later commits change documents, the
record and datasheet scripts and their tests, and comments in the datasheet
decks), which ran `signoff run
signoff/phoquad.toml` (its build/signoff/phoquad) and `signoff run
signoff/core.toml`; both ended **SIGNOFF PASS**, and the Tcl tests passed
(79). The table was generated from that run by `tclsh
scripts/results_table.tcl build/signoff/phoquad runs/before_layout`; the
datasheet (doc/datasheet.md) comes from the same run.

"Worst" is the worst of the five corners (tt, slow_cold, slow_hot, fast_cold,
fast_hot), and for the row with no limit its range; x_feedthrough is the worst
of 24 mismatch samples at tt. "Extracted core" is the drawn core's extracted
netlist (C only) with the other blocks' schematics; signoff's own log calls
these rows "met on the schematic", because the other blocks are schematics.
noise and the plain quad run on the core's schematic (KLU, which the extracted
core needs for its operating point, has no .noise in ngspice 45). C-only
extraction leaves the DC rows (k_scale, npn_vce, product, power) as on the
schematic. The last two columns are the schematic run before the layout
(runs/before_layout), so the cost of the layout shows: about 13 MHz of y_bw,
5 degrees of output common-mode margin and 0.1 to 0.5 dB of THD.
model_agreement compares the real-number model (model/phoquad.sv), fitted from
block runs at each corner, with the whole multiplier's transistors. The last
three rows are the specification's stretch rows.

| Row | Limit | tt | Worst (where) | Status | Netlist | Schematic before layout: tt | worst |
|---|---|---|---|---|---|---|---|
| x_thd | at most -45 dBc | -60.344 dBc | -59.057 dBc (fast_hot) | met | extracted core | -60.451 dBc | -59.155 dBc (fast_hot) |
| y_thd | at most -45 dBc | -58.756 dBc | -56.973 dBc (slow_hot) | met | extracted core | -59.132 dBc | -57.435 dBc (slow_hot) |
| k_scale | at least 0.92, at most 1.08 1/V | 1.00016 1/V | 0.9801 1/V (slow_hot) | met | extracted core | 1.00016 1/V | 0.9801 1/V (slow_hot) |
| y_bw | at least 40 MHz | 127.384 MHz | 112.11 MHz (slow_hot) | met | extracted core | 140.197 MHz | 123.44 MHz (slow_hot) |
| x_bw | at least 10 MHz | 40.0134 MHz | 28.122 MHz (slow_hot) | met | extracted core | 40.6852 MHz | 28.418 MHz (slow_hot) |
| x_feedthrough | at least 36 dB | — | 42.973 dB (tt sample 15) | met | extracted core | — | 43.152 dB (tt sample 23) |
| x_loop_pm | at least 55 deg | 83.6958 deg | 82.083 deg (fast_cold) | met | extracted core | 83.6951 deg | 82.082 deg (fast_cold) |
| x_cm_pm | at least 45 deg | 61.731 deg | 56.785 deg (fast_cold) | met | extracted core | 61.731 deg | 56.785 deg (fast_cold) |
| out_cm_pm | at least 45 deg | 76.4601 deg | 74.458 deg (slow_cold) | met | extracted core | 81.6214 deg | 79.247 deg (slow_cold) |
| bias_pm | at least 45 deg | 73.6482 deg | 70.482 deg (fast_hot) | met | extracted core | 73.6482 deg | 70.482 deg (fast_hot) |
| power | at most 18 mW | 14.3882 mW | 14.388 mW (tt) | met | extracted core | 14.3882 mW | 14.388 mW (tt) |
| npn_vce | at most 1.5 V | 1.16945 V | 1.2576 V (slow_cold) | met | extracted core | 1.16945 V | 1.2576 V (slow_cold) |
| product_tt | at most 3 %FS | 0.196043 %FS | 0.19604 %FS (tt) | met | extracted core | 0.196041 %FS | 0.19604 %FS (tt) |
| product | at most 10 %FS | 0.196043 %FS | 2.0696 %FS (slow_hot) | met | extracted core | 0.196041 %FS | 2.0696 %FS (slow_hot) |
| startup | at most 20 us | 0.964412 us | 1.5841 us (slow_hot) | met | extracted core | 0.963306 us | 1.5843 us (slow_hot) |
| model_agreement | at most 2 %FS | 0.0075168 %FS | 0.011614 %FS (slow_cold) | met | extracted core | — | — |
| dynamic_range | at least 62 dB | 69.4341 dB | 68.751 dB (slow_hot) | met (stretch) | schematic | 69.4341 dB | 68.751 dB (slow_hot) |
| x_thd_stretch | at most -55 dBc | -60.344 dBc | -59.057 dBc (fast_hot) | met (stretch) | extracted core | -60.451 dBc | -59.155 dBc (fast_hot) |
| x_thd_plain_quad | no limit dBc | -32.011 dBc | -32.5 to -31.821 dBc (range) | measured (stretch) | schematic | -32.011 dBc | -32.5 to -31.821 dBc (range) |

The two circuit faults (tests/faults/) were caught by k_scale at every corner:
an X-path slip (the follower drains) and the Rx width slip. The second moves
the model's figures at tt from K = 1.000 to 0.751 1/V and X full scale
(Ix·Rx) from 0.629 to 0.838 V: the CI run's model bench against `signoff sim
signoff/phoquad.toml model --corner tt` on a clone of commit 99dcd62 with the
fault's patch applied (its model_agreement stays met, 0.0056 %FS, since the
model is fitted from the faulty blocks).
Open items stand in signoff/pending, which CI prints: the X-referred offset
under mismatch (sigma 20.2 mV; x_thd down to −26.9 dBc in the worst of 24
samples, runs/mismatch.md) and the stability benches' operating point at three
crossing corners (runs/crossings.md). The specification's rows are judged
without mismatch and are met there. `signoff run signoff/phoquad.toml
--release`, run once in the work tree at commit 9666d00 (where the locked
table's owner copy sits beside the project, so the lock check compared it:
2 of 2 passed), ended SIGNOFF PASS phoquad: 3 passed.

### The drawn core

![core layout](doc/core_layout.png)

`layout/core.tcl` draws predist, ygm and quad as one cell, 80,771 µm²
(core.area_um2; 66,468 µm² before the trim's split bases). The quad is four
rows of eight units whose emitter rows (ep, en, en, ep) and ABBA columns share
one centroid, each pair's base tracks run on their own nets (bpa and bna on
the ep rows, bpb and bnb on the en rows), the 96 trim resistor units lie in
eight rows between the quad and the diodes with both pairs' banks alternating
and mirrored about the axis, the diode units are interleaved in one row, the 50 Y pair units sit about one centre with Ry in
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
| model/ | phoquad.sv, the real-number model, and its Icarus testbench |
| benches/ | the sign-off benches (plain ngspice decks), their fixture and the loop-gain probe; benches/model/ the model's block decks and DC grid; benches/datasheet/ the curve and overload decks (datasheet.toml); benches/crossings/ the crossing corners; benches/blocks/ the block benches used while designing; benches/trim/ the trim cells' benches and the trim search deck |
| tools/ | product measurements: thd.tcl (THD from ngspice's fourier table), vce.tcl (largest npn VCE over the DC grid); model.tcl (the model bench: block runs, fit.tcl's fit, the model against the transistors); trim.tcl (the trim bench: finds a sample's trim codes from DC points at 27 °C, then runs x_thd's stimulus and the DC grid at them at 27, −40 and 85 °C) |
| tests/ | tcltest tests of the tools; tests/cases/ their inputs |
| signoff/ | phoquad.toml (the configuration), core.toml (the drawn core: DRC, LVS, its own row), phoquad.limits.toml (the specification's locked table, an equal copy), pending (open items) |
| tests/faults/ | the planted faults, patches that signoff applies to a copy |
| scripts/ | Tcl run scripts: typical, the predistortion sweep, the VCE table, crossings, mismatch, the mismatch split (split.tcl), the trimmed mismatch run, linearity, overload, area, plots (with plots.gp), the README's results table and the datasheet |
| runs/ | recorded sweeps and tables, each saying the command that made it; linearity_map_CORNER.csv the model's whole 41 × 41 DC map; before_layout the schematic sign-off run before the layout |
| doc/ | datasheet.md (generated from datasheet.in.md), design.md (blocks and ports), design_review.rst (design-review findings and their tests), failures.md (design-failure log), the datasheet's PNG plots |
