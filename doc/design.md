# phoquad: blocks, ports and bias plan

The leaf cells are xschem schematics in `xschem/`, one a file, netlisted by
`make netlist` into `build/xschem/CELL.spice` (one `.subckt` each, ports in the
order below). The levels above are hand-written SPICE in `spice/`.

Signal convention: the X port drives followers whose sources are `a` (follows
`xp`) and `b` (follows `xn`); Rx sits between `a` and `b`. The follower at `a`
carries Ix + Vx/Rx and its drain is `bp`; the one at `b` carries Ix - Vx/Rx and
its drain is `bn`. `bp`/`bn` are the predistortion diodes' emitters and the
quad's bases (through Rt). The Y pair's folded currents Iy ± Vy/Ry_eff sink
from the quad's emitter nodes `ep` (from `yp`'s side) and `en`.

## Leaf cells and their ports

| Cell | Ports (in this order) | What |
|---|---|---|
| xota | vdd vss xp xn a b og_p og_n cmc iota | folded-cascode OTA, two PMOS input pairs (xp against a, xn against b); `cmc` sets the output common mode; `iota` is its bias current, sourced into the cell |
| xcmfb | vdd vss a b vcmx cmc ixcm | senses (a+b)/2 against `vcmx` (0.9 V) and drives `cmc` |
| xvi | vss og_p og_n a b bp bn ibx | NMOS followers (gates og_p/og_n, sources a/b, drains bp/bn), Rx between a and b, cascoded Ix sinks = 3 × ibx each |
| predist | vdd vss bp bn | diode-connected npn13G2 pair, collectors at vdd, each base at vdd through its base resistor (RDP, RDN: 418 Ω of rppd, which as Rd/β balances the quad's larger ohmic drop; runs/predist_rd.md), emitters bp/bn |
| ygm | vdd vss yp yn ep en iby | Y pair with Ry, degenerated tails (4 × iby each); each collector fed by its own PMOS source Ib = 2·Iy and held by a common-gate PMOS, which passes Iy ∓ iy into a degenerated NMOS fold mirror sinking the quad emitter (see "The Y path" below) |
| quad | vdd vss ltg bp bn bpa bna bpb bnb ep en outp outn cm | Gilbert quad, rppd loads RL from the load top `lt`, the PMOS feeding `lt` (gate `ltg`), resistive CM sense `cm`; each pair's bases on their own nets (pair A on ep: `bpa`, `bna`; pair B on en: `bpb`, `bnb`), each tied to its diode node `bp` or `bn` through Rt |
| ocmfb | vdd vss cm ltg iocm | compares `cm` with vdd − 0.70 V (made inside from its bias current through rppd) and drives `ltg` |
| biasamp | vdd vss inp inn out ibamp | two-stage op amp; `ibamp` its bias current |
| bias | vdd vss ibx iby iota ixcm iocm vcmx | Rref, pass device (gate `pg`, driven by biasamp), cascode mirrors, the 0.9 V X common-mode reference, start-up |
| trimref | vdd vss ipa ipb | PTAT reference for the trim, I = VT·ln 8/R1, with its own start-up; sinks I from `ipa` and from `ipb`, one output a DAC |
| trimdac | vdd vss ip s m5 m4 m3 m2 m1 m0 tp tn dp dn | one pair's sign-magnitude trim DAC: a PMOS array (diode `ip`) sources code·I/2 into `tp` (s high) or `tn`, and an NMOS array takes the same current back from `dp` (s high) or `dn`; the NMOS array's diode is fed by two more units of the PMOS array |

The bias block instantiates no cell; `biasamp` joins it at the level above
through the nets `pg` (pass gate, the bias loop's break point), `fb` (top of
Rref) and `ibamp`. So bias has, after the ports above, `pg fb ibamp` too:

    bias vdd vss ibx iby iota ixcm iocm vcmx pg fb ibamp

Bias currents are sourced from vdd by the bias block's PMOS cascode mirrors
and flow into an NMOS diode (or mirror input) in the receiving cell:

| Current | Value (tt) | Into |
|---|---|---|
| ibx | 100 µA | xvi (Ix = 300 µA a side) |
| iby | 100 µA | ygm (Iy = 400 µA a side) |
| iota | 50 µA | xota |
| ixcm | 25 µA | xcmfb |
| iocm | 50 µA | ocmfb |
| ibamp | 25 µA | biasamp |

`vcmx` is 0.9 V: a copy of Iref through 0.75·Rref of rppd, so it rests on a
resistor ratio.

## Levels above (hand-written SPICE)

- `spice/xgm.spice`: `xgm vdd vss xp xn bp bn vcmx iota ixcm ibx`
  (xota, xcmfb, xvi; inner nets a b og_p og_n cmc)
- `spice/core.spice`: `core vdd vss bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb`
  (predist, ygm, quad; inner nets ep en)
- `spice/phoquad.spice`: `phoquad vdd vss vref xp xn yp yn outp outn ta6 ta5
  ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0` (the blocks above, trimref,
  and one trimdac a pair: `xtda` on bpa/bna with its return at bp/bn, `xtdb`
  on bpb/bnb)

Each feedback loop crosses exactly one leaf boundary on a named net: the X
loop at og_p/og_n, the X common-mode loop at cmc, the output common-mode loop
at ltg, the bias loop at pg. The stability benches build the multiplier from
its blocks with a probe on that net.

## The X transconductor's offset

Once the pair trim has nulled the quad's own offsets, the X offset that is
left is the X transconductor's. A current difference between the two follower
drains reads in the multiplier as x shifted by ΔI·Rx/2, so every current
source in xota that feeds one output and not the other turns its VT mismatch
into X offset through the input pairs' gm. The fold sinks dominated: the
common-mode part, two 5/1 µm devices a side at 50 µA, gave 3.7 mV rms on its
own. The sinks are now three 30/6 µm units at 25 µA each (75 µA) plus a single
10/2 µm common-mode unit at 25 µA, which mirrors xcmfb's MCD one to one. The
common-mode unit stays small because its gate is the cmc node, a pole of the X
common-mode loop. The top sources and the tails are 60/3 µm, and each input
device is two 40/2 µm units.

| Devices with mismatch | Before (mV rms) | Now (mV rms) |
|---|---|---|
| all | 3.81 | 2.18 |
| fold sinks | 4.69 | 1.69 |
| input pairs | 2.13 | 0.67 |
| top sources | 2.08 | 0.61 |
| xvi (followers, Ix sinks) | 0.65 | 0.65 |

The figures come from the block bench xgm_offset on signoff's 24 fixed-seed
samples at tt (runs/xgm_offset.md, `make xgm-offset`; "before" on a work tree
of commit 7524380). Each group was run with the kit's mismatch switched off on
every other device. That changes the kit's draw, so each group's figure is
an estimate of its own and not a share of the whole, and with 24 samples each
rms is good to about ±15 %. The
larger input pairs cost the X loop phase margin (82.1 to 68.2 degrees worst,
at fast_cold, extracted core). The lighter cmc node gave some back to the
common-mode loop (56.8 to 67.0 degrees), and x_bw rose from 28.0 to 38.8 MHz
at slow_hot.

## The Y path

Each Y collector (cp, cn) is fed from vdd by its own PMOS current source of
Ib = 2·Iy = 800 µA (eight 80/2 µm units, each over 4 kΩ of rppd, 0.4 V) and
is held at a nearly fixed voltage by a common-gate PMOS (MCGP, MCGN, 368/0.5
µm, bulk at its source, Vov about 0.15 V). The pair takes Iy ± iy from the
collector node, so the common-gate device passes Ib − Iy ∓ iy = Iy ∓ iy down
into an NMOS fold diode, and the fold mirror (144/1 µm over 750 Ω, 0.3 V)
sinks that current from the quad emitter of the other side: ep takes Iy + iy
from the yn side and en Iy − iy from the yp side, so K keeps its sign.

The common-gate bias vcg comes from a replica: a copy of iby (100 µA) through
RRR (about 0.875·Rref of rppd) from vdd, then a PMOS diode MCR at the
common-gate device's current density, in its own n-well tied to its source.
The collectors therefore sit at vdd − Ir·Rr ≈ vdd − 1.04 V at every corner,
tracking the Y common mode (vdd − 1.2 V), and Ir·Rr rests on an rppd ratio.
The collector sources' gate vpb comes from a reference unit (MSR over XRSR)
fed by a tail-unit copy of iby. They have no cascode: the collector node is
the common gate's 1/gm (about 300 Ω), so their output resistance hardly
matters, and leaving it out saves 0.25 V of headroom.

| Quantity | First Y path | Fixed collector |
|---|---|---|
| Y pair VCB at the full-scale peak | −0.44 V tt, −0.53 V slow_cold | −0.15 to −0.18 V |
| largest npn VCE at 1.5× full scale | 1.55 V fast_cold | 1.388 V slow_cold |
| y_thd, tt / slow_hot | −50.7 / −47.4 dBc | −59.2 / −57.5 dBc |
| y_bw, tt / slow_hot | 74.4 / 64.5 MHz | 139.9 / 123.3 MHz |
| power at tt | 13.8 mW | 14.4 mW |

The figures are from the schematic, by the block and sign-off benches named
in runs/y_split.md and runs/vce_table.md. The split by stage showed that the
first path's PMOS fold mirror, a weak-inversion diode with about 2.4 pF of
gate on the collector node, cost 8 to 10 dB of Y THD at 10 MHz. That mirror
is gone. The change was reviewed before it was built (doc/design_review.rst,
Y1 to Y4).

## The per-pair trim

Each quad pair has its own offset, and the mismatch run showed that these
set X THD under mismatch (doc/design_review.rst, R9): with εA for the pair on
ep, εB for the pair on en and εD for the diodes, in units of 2VT, the output
carries Iy(1 − x²)·[(εA − εB) + y(εA + εB + 2εD)]. Only a voltage inside each
pair's own base loop cancels its offset, so each pair's bases are split from
the diode nodes. Every base net reaches its diode node through Rt, 24 rppd
units of 4/8 µm in parallel (22.4 Ω), and the pair's DAC pushes its current
into one base net and takes it back at that net's diode node, so the diodes
carry none of it. The trim voltage is code·(I/2)·Rt.

| Knob | Pins | Base nets | Sign high | Sign low |
|---|---|---|---|---|
| A (pair on ep: Q1, Q2) | ta6 (sign), ta5..ta0 (magnitude) | bpa, bna | raises bpa over bp | raises bna over bn |
| B (pair on en: Q4, Q3) | tb6 (sign), tb5..tb0 (magnitude) | bpb, bnb | raises bpb over bp | raises bnb over bn |

Each DAC holds a PMOS array and an NMOS array of 63 units, grouped into six
binary-weighted bits, with one unit carrying I/2 (16/2 µm over 31 kΩ, and
8/4 µm over 62 kΩ). The PMOS array mirrors trimref's current from its own
diode (`ip`). The NMOS array's diode, 32 NMOS units, is fed by 32 more units
of the same PMOS array, on the same gate line, through a cascode that holds
their drain 0.02 to 0.2 V below the array's own drains. No second reference
output has to match the first, so what is left in the diode node comes from
the match of the arrays' units against the 32-unit copy and diode, and from
the drain voltages. The NMOS diode's drain sits at its own VGS plus
degeneration (1.19 to 1.50 V over the corners), so the NMOS steering devices
are driven high to `vcn` rather than vdd, and an on steering device is a
cascode that holds its units' drains at that same voltage (within 34 mV).
`vcn` comes from a branch of its own: one PMOS unit on the gate line into a
diode of one unit's steering width, stacked on a diode-connected NMOS unit.
Stacked on the NMOS diode itself, `vcn` reached 2.57 V at slow_hot and left
the return copy 0.18 V, in triode. With the 63 units of a side against a
copy and diode of two units each, the current left at full scale had a sigma
of 0.26 % over mismatch; 32 units each bring it to 0.06 %, for 0.40 mA more
from vdd at tt (the power row went from 14.72 to 16.04 mW).

In the schematic each unit array (a bit's units, the 32-unit copy, the NMOS
diode) is one instance with m set to its count of units, a unit being the
device over its own degeneration resistor. The kit divides the MOS threshold
and mobility mismatch and the rppd sheet, width and length mismatch by √m, as
for m units drawn one by one, but not the MOS's 3 nm draw of W and L, which an
m instance takes whole: 0.15 % of a bit's current for the 2 µm PMOS units
(0.03 % over 32 units), 0.08 % for the 4 µm NMOS units. Under mismatch the
arrays as m are therefore judged with more of that term than the units would
carry (trim_return_match: 0.207 % worst of its 8 samples, against 0.156 %
with the units one for one; limit 0.24 %). Drawn
one by one, the two DACs were 1000 of the multiplier's instances and more than
half of each whole-multiplier bench's time (x_thd at tt: 223 s of CPU, 94.5 s
with the DACs left out, 140 s with the arrays as m; doc/failures.md, Trim). A
drawn DAC keeps its units one for one, as its layout's LVS will want.

Each bit's units drive its two steering devices directly, with no series
switch. A static decoder in the cell drives the PMOS into `tp` from
NAND(s, mk), the PMOS into `tn` from NAND(s̄, mk), the NMOS from `dp` from
AND(s, mk) and the NMOS from `dn` from AND(s̄, mk). An off bit has both
steering devices off, and its units hold their own drains at the rail, so no
node floats and no current flows. Every base net and diode node then carries
one off drain a bit whatever the sign, which keeps the zero code symmetric
(doc/failures.md, Trim).

The code is sign and magnitude, so all bits low is exactly no trim current,
and the locked rows are judged there. The current is PTAT: trimref makes I = VT·ln 8/R1
with R1 eight of the same rppd units in series, so I·Rt/VT is a ratio of one
resistor unit's counts and the trim holds its value in units of VT from −40 to
85 °C. The offsets are constant in those units, so codes found at 27 °C hold
when hot and cold. The step is 0.144 mV and the range ±9.05 mV at 27 °C (the
trim_dac bench at tt, schematic cells). The DAC bench holds the diode nodes
at vdd − 0.66 V at every corner, where the hot, low-current diode puts them
(Vx = ±0.5 V at slow_hot, extracted core); cold diodes only sit lower. There
the full-scale current falls short of 63 units of the PMOS diode's own
current by 0.20 % at slow_hot, so the PMOS units keep their headroom once the
series switches are gone. After a 1 µs supply ramp from 0 V the trim current
at the base nets settles to 1 % within 3.4 µs of the ramp's end at every
corner (codes +32 and +63, slowest at slow_hot), ahead of the search's first
DC point at 5.8 µs and of x_thd's window at 7 µs. At the zero code the trim
draws about 0.50 mA from vdd: trimref and each DAC's return copy with its
cascode bias and `vcn` branch. Rt started at 13 units (41 Ω), which cost 0.75 dB of dynamic range
(doc/failures.md, Trim).

The codes are found from DC points, as a tester would find them (tools/trim.tcl,
the `trim` bench). The curvature of Vout in Vx at Vy = ±0.5 V is
(εA − εB) ± 0.5(εA + εB + 2εD) times a gain, free of the X transconductor's,
the load's and the Y pair's offsets. The bench measures it at the zero code and
with each knob at 32, solves the 2 × 2 linear system for the codes that null
both, and then measures again about those codes, each knob stepped by 16
towards its own sign, so that a sign-dependent gain is taken from the side
the codes lie on. The multiplier finds no operating point under mismatch, so
every point comes from one staircase transient from 0 V with the code bits as
PWL sources.

## Changes from the plan

Where the cells depart from the plan (the architecture's budgets and block
table), and why:

- Y modulation: Ry = 2.37 kΩ, Ry_eff ≈ 2.5 kΩ, Iy·Ry_eff ≈ 1.0 V (plan:
  1.79 kΩ, 0.714 V), so Vy = 0.4 V modulates the pair by 0.4 instead of 0.56:
  the Y pair's own HD3 did not reach −45 dBc at every corner with the first
  fold otherwise. RL = 811 Ω (plan 558 Ω) keeps K = 1/V; it is centred on the
  dc_grid bench's K at tt. The output's DC drop Iy·RL is 0.32 V.
- The Y fold: common-gate PMOS devices with their own collector sources and
  uncascoded, degenerated NMOS fold mirrors (plan: PMOS cascode mirrors, then
  NMOS cascode mirrors). See "The Y path" above.
- Y pair: 25 unit instances a side at 16 µA a unit (plan: at least 9).
