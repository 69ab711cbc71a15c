# phoquad: design-failure log

Each design failure met while building the circuit: what failed, its cause and
its fix, a few lines each, newest last. Figures name their bench and corner
and come from the schematic unless a note says otherwise.

## X transconductor

**X common mode settled 74 to 83 mV high.** The fold currents were out of
balance (uncascoded PMOS tails at 1.5 V VSD against a 0.25 V reference; the cmc
sinks at 0.34 V VDS against their diode's 0.94 V), and the low-gain CM sense
turned that into a CM error. Fix: cascoded tails, a cascoded cmc diode matching
the fold node's VDS, a dummy diode on the sense side: static error −4 mV
(xgm_tran, tt).

**The X common mode rose with signal** (+28 mV at 0.4 V, about +90 mV at the
full-scale peaks at slow_cold), pushing the follower gates up and giving HD3 of
−58 dBc. Four sense devices on one tail give a current sum even in (a − b).
Fix: two sense pairs, each with its own tail, whose outputs are odd and sum to
zero only at (a+b)/2 = vcmx: full-scale THD of the X current −65.8 dBc
(xgm_tranfs, slow_cold).

**A loop-gain probe read wrong.** The current-injection ratio had its sign
reversed in a block bench. Fix: checked every probe formula on a loop of known
gain before use (the sign-off benches use Tian's two-run formula, checked on a
two-pole loop of 40 dB and 100 kHz, single-ended and differential).

## Bias

**The op amp's offset moved Iref** by σ 0.27% (fb σ 3.2 mV), straight into K:
a 2 × 10/2 input pair over a 10/2 NMOS load. Fix: 4 units a side and a 20/4
load, σ 1.2 mV (bias_dc, 8 samples, tt).

**That fix cut the bias loop's phase margin from 82° to 61°** (a higher input
gm, a lower mirror pole). Fix: Miller capacitor from 1 pF to 2 pF: 73.6° at
6.0 MHz (bias_stab, tt).

**Dead state without the cascode-gate injector.** With only the mirror gate
pulled down at start-up, Iref stayed at about 0 µA at tt and slow_cold: with no
current the cascode gate floats near vdd − VTH and the cascodes stay off. The
start-up circuit pulls both the mirror gate and the cascode gate down until the
sensed Iref turns it off; run without the second injector to show it is needed.

**Duplicate instance name** (a mirror cascode and the cascode-bias diode both
netlisted as MCB): ngspice stopped with "device already exists". Fix: renamed.

## Core

**RL = 558 Ω gave K = 0.975** (re, α and the CM sense's loading). Fix: RL
centred on the measured K at 572 Ω: K = 1.001 (core_dc, tt).

**Y collector window.** sg13_hv_pmos needs VSG ≈ 1.1 V at 680 µA cold (the plan
took 1.0 V) and I·Rs swings 45 to 255 mV, so the Y pair's VCB reaches −0.49 V
at the full-scale peak at slow_cold (plan: ≥ −0.3 V). A weak-inversion PMOS
mirror (W/L 380) lowers VSG; 190 Ω of degeneration closes the window but
doubles the offset. With the first Y path's final sizes (560 Ω) the Y pair's
VCB was still −0.44 V at tt and −0.53 V at slow_cold at the full-scale peak,
and at 1.5× full scale its VCE reached 1.55 V at fast_cold. VCB + I·Rs + VSG ≈
0.61 V is set by the Y common mode (vdd − 1.2 V), so the collector node had to
lose its VSG. Fix: each collector fed by its own PMOS source and held by a
common-gate PMOS (doc/design.md, "The Y path"): VCB −0.15 to −0.18 V at full
scale, largest VCE 1.388 V at 1.5× full scale (runs/vce_table.md).

**Y-referred offset σ 8.8 mV with small fold mirrors and small degeneration
resistors**: the kit's MOS mismatch (with 3 nm of ΔL at L = 0.5 µm) and its
rppd mismatch of about 1.5 %/√µm². Fix: mirror devices and degeneration
resistors of ≥ 38 µm² (about 70 µm² in the fold mirrors): σ 4.6 mV (core_dc, 24
samples, tt). Still above the 2.1 to 2.5 mV budget: x_ft's worst of 24 was
32.8 dB against 36 (whole multiplier, tt).

**Y THD at 10 MHz.** The degenerated pair alone gives −52.3 dBc at tt (2 dB
worse than the hand estimate) and −48.9 at fast_hot; the weak-inversion PMOS
mirror's current-dependent pole costs 1.5 to 4 dB more at 10 MHz. Partial fix:
cascode biases retuned and cascodes widened. y_thd −46.4 dBc at tt (whole
multiplier); −43.5 dBc at fast_hot (core bench); in the first whole sign-off
run −48.1 dBc at tt and −44.4 dBc at fast_hot, 0.6 dB short.
Cause: the NMOS fold mirrors ran near weak inversion, where 1/gm of the diode
changes most with the signal current, so the mirror pole moves with Vy; their
cascodes added a second moving pole. Fix: NMOS mirror devices at Vov ≈ 0.25 V
(100/0.7), degeneration 1.5 kΩ (0.6 V at Iy), no NMOS cascode (no room for one
under the quad emitters with that degeneration, and the quad emitters are a
low impedance); Y pair 25 units a side; PMOS mirror L 0.84 µm with 560 Ω.
y_thd −50.7 dBc at tt, −47.4 dBc at slow_hot (whole multiplier, every corner,
sign-off run full2). Cost: y_bw fell from 173 to 74 MHz at tt (row ≥ 40 MHz,
plan target 80 MHz).

**plain_quad gave no figure at fast_cold** once the Y path changed: the
operating-point search failed in the predistortion diodes (gmin and source
stepping both gave up) with the bench's ideal Ix sinks. Fix: the bench ramps
its supplies and inputs from 0 V in 1 µs and starts from all nodes at 0 V
(uic), as x_ft does; −31.8 to −32.4 dBc at every corner.

**The offset read 13 mV in a first measurement** that took v(Vx = 0.4) −
v(Vx = 0): it picks up the quad's even (1 − x²) mismatch term, which
feedthrough doesn't see. Fix: the odd part, (v(+0.4) − v(−0.4))/2.

**Y THD at 10 MHz was set by the PMOS fold mirror, not the Y pair.** The
split bench (runs/y_split.md) read −59.4 dBc at the pair's collectors against
−51.1 dBc after the PMOS mirror at tt, and −55.4 against −46.0 dBc at
fast_hot. Cause: the mirror's weak-inversion diode put about 2.4 pF of gate on
the collector node, and its 1/gm moves with the signal current, so the pole
moved with Vy. Fix: the common-gate fold, which has no PMOS mirror. y_thd went
from −50.7 to −59.2 dBc at tt and from −47.4 to −57.5 dBc at slow_hot (whole
multiplier, schematic).

## Benches

**The X stand-in's current sinks were reversed** in a core block bench
(`I vdd e` pushes current into the emitter), which drove the diodes backwards
and gave HBT self-heating NaN temperatures. Fix: sinks from the node to ground.

**A current source with both pwl() and sin()** kept only the sine, so Ix had no
DC part and X THD read −4.6 dBc. Fix: one B-source, ramp × (1 + x·sin).

**x_ft's 24 mismatch runs all failed their operating point** ("Transient op
failed, timestep too small", self-heating NaN): with the kit's npn mismatch
models (area drawn per instance), the predistortion pair's operating point does
not converge; with the same draw on the other npns it does. Fix: x_ft starts
from all nodes at 0 V with the supplies ramped in 1 µs and no DC operating point
(uic), the X sine from 3 µs, measured over 6 to 7 µs.

**A stop passed by put the DC grid one point off.** In the trim record on
commit 2052463, sample 16's untrimmed dc_grid at −40 C printed 147.82 %FS
and ±122 mV offsets, where its 27 C run gave 10.87 %FS. ngspice had passed the
stop at 23.8 µs, so every reading from the tenth point on was the next point's
and the last was read twice; the deck had no check and printed figures. The
same run with a 50 ns step read 10.94 %FS, but a 50 ns step aborted another
sample's trimmed grid, so the step is not the cure. Fix: dc_grid and the trim
search compare each reading's time with its stop. A grid with a reading off
its stop prints no figures, and such a search point is not printed, so the
run fails (commit 406bc89). The model's block decks read their stimulus
with each point, so a passed stop there only drops a point and was left as it
is. That record kept the 147.82 %FS as its untrimmed worst at −40 C, since it
is the output of the command it names; it is no figure of the circuit. The
record made with the guard (on the design with the base resistors) has no such grid.

**THD reader refused every real run** ("harmonic 0 has a negative magnitude"):
ngspice prints the DC row of its fourier table as the signed mean. Fix: the
reader takes row 0 as signed and still refuses a negative harmonic; a test case
with a negative DC level (tests/cases/neg_dc.log) keeps it so.

**The split bench could not read the Y pair's collector current.** ngspice
ends an `@dev[param]` name at the first `[`, so bus-named units (XQYP[24])
can't be probed, and `save` drops them without a word. Fix: the bench rebuilds
the current from the PSP devices on the collector node, checked against a 0 V
source on the NMOS mirror output (within 0.12 dB).

**alterparam with reset left the OSDI @-vectors wrong** in the split bench's
second transient: the fundamentals came out 10× low with no error. Fix: the
drive frequency is held in a source and changed with `alter`.

**The datasheet's DC transfer family lost its operating point** after the
first Vy when it was a DC sweep of the whole multiplier with the extracted
core: ngspice's op from the previous sweep point did not carry over to the next
Vy, and gmin and source stepping both gave up. Fix: one transient a Vy from all
nodes at 0 V, the supplies ramped in 1 µs and Vx ramped at 75 mV/µs, slow
beside the X path's 4 ns (benches/datasheet/dc_family.sp).

**wrdata's file name lost its extension** in the datasheet decks
(`wrdata thd_x_$n.txt`): ngspice reads `$n.txt` as a variable named n.txt,
unset, so the files were not named by their level. Fix: no extension (`thd_x_$n`).

**The datasheet's curve run failed twice over** (`make plots`): signoff
counts a run that prints no "name = number" line as failed, and the curve decks
printed only their data files; and thd_y, ten levels of 5 µs at y_thd's
0.1 ns step (about 6.5 minutes a level), passed signoff's 30-minute limit.
Fix: each curve deck prints a figure a level (the output amplitude, or the
output at the ramp's end), thd_y runs five levels (20 % to 100 %) with
`minutes = 45` in benches/datasheet/datasheet.toml.

**The datasheet reader's test lost its input**: its made-up run folder,
tests/cases/ds_run/spec/values.csv, was never committed, because .gitignore
drops every spec/ folder (signoff's output), and a fresh checkout failed the
test. Fix: .gitignore keeps spec/ folders under tests/cases/.

**A DC grid point slipped by one** in the trim bench's grid at −40 °C (a
mismatch sample on the extracted core, at its trim codes): ngspice's
`stop when time = 29.8u` never fired, every later point was read at the next
stop, and the product error read 151 %FS. Cause: the stop condition is
tested on accepted time points, and a step can pass a stop time that no
source makes a breakpoint. Fix: each staircase deck (dc_grid, the trim search
and the model's block decks) carries a PWL source with a corner at every stop
time, so a time point lands on each; the same deck then read all 25 stops and
the right grid.

**The noise bench found no operating point at fast_cold and fast_hot with
both knobs at +63** (sparse solver, schematic core); the other three points
converged by dynamic gmin stepping, so dynamic_range had no figure at the fast
corners. Tried, each still failing at that point: itl1 and itl2 of 1000,
gminsteps and srcsteps of 30, nodesets on the multiplier's top-level nets,
and ngspice's transient operating point (optran) with a 10 µs supply ramp,
which hit a NaN in the self-heating nodes from its start and, run after a
settled transient, did not continue from its state. Fix: each noise point is
first settled from 0 V in a uic transient, `wrnodev` writes every node
voltage, and the point's .noise runs on a copy of the deck that carries them
as .nodeset lines; the figures where the bench already converged are unchanged
to the printed digit. The copy is made by one `sed` through ngspice's `shell`
command, which splits words at spaces and commas and strips quotes, so the
sed words carry none.

**The trim_top bench stopped at tt** ("timestep too small" in the output
load's npn) with 10 ns edges on the trim bits, once the DAC's steering was
driven by decoded gates. Fix: 200 ns bit edges. With 2 µs slots the five-bit
step from +32 to +63 also left the diode nodes 0.3 mV from their final value
(the DAC's filtered gate lines, kicked by the steering, settle with a time
constant of about 0.5 µs); the bench reads each knob across its own trim
resistors and holds each code 3 µs.

## Layout

**LVS called the tail resistors open.** The tail rppd array's lower ends
reached vss only through the substrate, because the tie stripes of the tail
and Y pair arrays were not joined in metal to the labelled vss. Fix: vss ptap
spines down both sides of the cell join every tie stripe.

**core_ybw's operating point failed** ("timestep too small") with nodesets
on the ports alone. Fix: nodesets on ep, en, lt, ye_p, ye_n, cp and cn, as in
the core's block benches.

**LU.a failed in 22 places on the collector-source rows.** Their 20 µm
fingers left the far finger ends about 21 µm from a single n-well tie. Fix:
a well tie on both sides of each row, with the gates taken out on metal3.

**With the extracted core, every operating-point bench failed at fast_cold**
("singular matrix" at cm and the common-gate bias vcg, then "Transient op
failed, timestep too small"); the schematic converges there. Tried on copies
of the y_bw run at fast_cold, each failing: the floating-net shunts at 1 GΩ
in place of 1 PΩ, without the dummy npns, without the dummy MOS junction
areas, without the wire capacitors, MOS without ad/as, reltol 1e-3, gmin
1e-10, noopiter, no gmin stepping, pivrel and pivtol, ngspice's transient
operating point with a supply ramp, and nodesets on the top-level nets (these
mended fast_cold but broke tt). The cause is numerical: the first Newton step
gives the self-heating NaN in both netlists, and only the schematic's pivot
order recovers from it with the sparse solver. Fix: the AC benches use the
KLU solver, which finds the operating point: x_bw and the four stability
benches with the default gmin, y_bw with gmin = 1e-11 S, because KLU with the
default gmin fails y_bw at fast_hot and gmin = 1e-11 fails the stability
benches at tt. The figures agree with the sparse solver's where both converge
(y_bw 135.948 MHz at fast_hot, 127.384 MHz at tt). noise needs the sparse
solver (KLU has no .noise in ngspice 45), so it simulates the core's
schematic; its row is a stretch row, and the specification returns the THD,
bandwidth and feedthrough benches, not noise, to the extracted core.

**plain_quad lost its figure** when the configuration listed the core as one
cell: the bench instantiates predist and quad on their own, and signoff gave
it no such subcircuits. Fix: predist, ygm and quad are listed from their
schematics beside the drawn core, for plain_quad and noise.

## Trim

**Trim resistors of 41 Ω cost 0.75 dB of dynamic range.** With Rt at 13
units (41.3 Ω) the noise bench at tt read dr_db = 68.68 dB against 69.43 dB
before the bases were split; with the same resistors cut to a tenth it read
69.33 dB, so the loss is theirs. Cause: each pair's base noise reaches the
output through the even term (1 − x²)(nA − nB), which does not cancel at
Vy = 0 as a shared-base trim's would, and the hand estimate of about 47 Ω for
0.5 dB left that out. Fix: Rt of 24 units in parallel (22.4 Ω), with trimref's
R1 cut from 14 units to 8 so that the step stays near 0.14 mV; 20 units read
68.93 dB, 0.5 dB down. (Noise bench with an ideal stand-in DAC, schematic
core; the run with the real cells is in the README.)

**Four rows of 20 trim units shorted every base net to bp** (LVS of the
core): the rows grew wider than the gap between the base risers. Fix: eight
rows of half a bank each, rows 0, 3, 4 and 7 for the bp side and 1, 2, 5 and 6
for bn, A and B alternating along each row.

**The trim search found no cells.** A command bench's $SIGNOFF_HEADER holds
the models and corner only, not the .include of the leaf netlists that a deck
bench's header carries. Fix: the search deck and the decks that tools/trim.tcl
derives include cells.spice (the run folder's copy of $SIGNOFF_NETLIST)
themselves.

**The trimmed x_thd read −50.3 dBc with the DAC where an ideal current gave
−58.4 dBc** (trim bench, tt, one mismatch sample, extracted core). The
harmonics fell off slowly, as a ramp's do. Cause: each DAC array's gate
filter, 390 kΩ into the array's own gate capacitance, corners at 55 kHz at
small codes (2.9 µs), so the trim current was still settling in the search's
2 µs holds after each code change and in x_thd's window 6 µs after power-up.
Fix: 39 kΩ (0.3 µs at small codes). The bench's noise point at Vy = 0.4 V reads
64.0 dB with both knobs at full code against 65.5 dB at the zero code (tt);
the trim holds static in use, so the faster filter only buys settling.

**The DAC bench stopped at tt** ("timestep too small" in trimref's 8× npn)
once the filters were faster. Fix: 1 µs bit edges in the bench in place of
0.1 µs; the staircase holds each code for 20 µs.

**The untrimmed x_thd loses 2.2 dB with the DAC in place, not mended**
(tt, extracted core: −58.15 dBc against −60.34 dBc before the trim, HD2
−66.9 dBc where there had been none; with an ideal DAC in its place −59.72 dBc
and no HD2, so Rt's own share is 0.6 dB). Cause: each bit's switch sits ahead
of the steering, so at the zero code the steering device chosen by the sign
bit ties a floating node, with all the switches' and steering devices'
junctions, to one base net (bna, bnb) and one diode node (bn) and not to the
other side. Tried: each bit's switch after the steering, on both outputs.
On the schematic core at tt the HD2 went and x_thd read −59.85 dBc, and on
the extracted core −59.53 dBc, but in the sign-off run the operating point
then failed in y_bw, x_bw, power and noise at several corners and the DAC
bench at slow_cold: with the bit off, the node between an off steering device
and an off switch floats. Reverted; the locked x_thd is still met with
13 dB to spare. The cure wanted is the reordered switch with that node held
(for example both steering devices off at the zero magnitude); open.
Then (design review S3): no series switch, each bit's steering devices driven
from decoded levels, so that an off bit has both steering devices off. The
DAC's HD2 went, but x_thd at the zero code read −59.49 dBc at tt and
−58.06 dBc at slow_hot, the worst corner (the trim sign-off run of
doc/design_review.rst, extracted core), against −60.34 and −59.06 dBc
(fast_hot) before the trim: 0.9 and 1.0 dB, where the review asks 0.3 dB. Of
the 0.86 dB at tt, 0.62 dB is there with an ideal DAC, so Rt and the split
base nets cost most of it; halving Rt at twice the DAC current (for the same
range) would double the 0.50 mA drawn at the zero code (about 17.7 mW
against the 18 mW power limit, by hand) and leave the DAC's own 0.24 dB.
A third circuit, the NMOS steering's high level at vcn with a 32-unit
return copy (commit 954ee4b), read −59.313 dBc at tt and −57.77 dBc at
slow_hot (CI of commit f7d2278, extracted core). A fourier table of the
output at tt then split the HD3 into a part in phase with the fundamental's
cube, which any series resistance in the translinear loop moves, and a
quadrature part (about −64.7 dBc) which it does not; Rt, carrying the quad's
base current, had added to the quad's ohmic drop, which was already larger
than the diodes'. Fourth attempt: an emitter resistor in each diode (two rsil
units a side, 0.89 Ω, commit 5567a3a) read −63.705 dBc at tt and −60.23 dBc
at slow_hot on the sign-off's C-only extraction, but its value was of the
size of the wiring that view leaves out: with wire resistance extracted
(parasitics "rc") x_thd fell to −45.2 dBc at fast_cold, where the design
without it read −59.3 dBc in the same view. Replaced. The mend: a base
resistor in each diode (RDP, RDN: two rppd units a side, 418 Ω, commit
7381f90), which does the same balancing as Rd/β and has no wire resistance
of its size beside it: −62.73 dBc at tt and −59.96 dBc at slow_hot, the worst
corner, C-only extraction (`signoff sim` at each corner), and −60.13 dBc at
slow_hot with wire resistance extracted (runs/predist_rd.md). The trim's own
cost is not removed: it is paid from the margin that the base resistors add.

**The return copy's cascode waited for the copy at power-up** (trim DAC with
its own two-unit return copy, trim_ref's power-up run). The cascode bias of
the copy was sunk by an NMOS unit on the DAC's own NMOS gate line, which only
carries current once the copy does, so each waited for the other and the
return stayed off. Fix: the bias current is set by a resistor (RCB, 250 kΩ,
about I/2 through MXB and MCB), which needs nothing to start.

**The return copy left 0.39 % of the trim current in the diode node without
mismatch** (trim_dac at tt, code ±63, against the 0.24 % that keeps X within
1 mV). Cause: the NMOS steering devices were driven to vdd, so an on NMOS unit
sat at another drain voltage than the NMOS diode that sets its current, and
the two-unit copy's error was multiplied by 31.5 at full code. Fix: the NMOS
side's last inverters swing to vcn, a replica level one steering VGS above the
diode's drain, so an on steering device is a cascode at the diode's own drain
voltage; the copy and the NMOS diode are 32 units. trim_return over 8 mismatch
samples at tt then read 0.156 % worst, and trim_dac 0.044 % at tt without
mismatch.

**The trim current settled 4.29 µs after the fast ramp at slow_cold** (and
4.26 µs at slow_hot; trim_ref, against its 4 µs), once the return copy was 32
units. Cause: the 32 return gates hang on the PMOS gate line, half as much
again as before, and the line's time constant is RFP plus the two-unit diode's
own impedance into those gates (about 0.7 µs at slow_hot); the whole DAC
settled on that one pole. Halving RFN moved nothing. Fix: RFP 19.5 kΩ (38 µm),
half of RFN: 3.38 µs at slow_hot, 2.95 µs at tt (trim_ref at all five
corners, schematic cells). The noise bench at tt read the same dynamic range
(69.01 dB) and zero-code point at Vy = 0.4 V (65.50 dB); the full-code points
fell from 64.23 to 64.17 dB (+63) and from 65.52 to 65.11 dB (−63).

**y_bw found no operating point at fast_hot** once RFP was halved (the
sign-off command's y_bw run: gmin stepping, source stepping and the transient
operating point failed on the extracted core), although nothing at DC had
changed. At the zero code each off DAC unit's drain is held only by its own
channel at zero current, so such nodes start the Newton iterations with
almost no conductance. The transient-nodeset cure of the noise bench needed
the thermal nodes left out under KLU ("out of memory" in the ac analysis
otherwise) and then 165 s of CPU for the operating point; `rshunt = 1e12`
(1 pA/V from every node) found it in 16 s. The five corners read the same
bandwidths to the printed digit where the old deck converged (124.03,
116.5, 109.26, 141.84 MHz), and 132.56 MHz at fast_hot, as with the old RFP.
x_bw lost its operating point at tt in the same way once the DAC's unit
arrays became m instances; `rshunt = 1e12` beside KLU mended it (39.786 MHz),
and the other four corners read the same to the printed digit.
With the same change trim_top stopped at a code edge 12.1 µs into its run
("timestep too small" in the output load's npn); rshunt 1e12 stopped there as
well, and code bits that move in 500 ns rather than 200 ns ran (bit_err_lsb
0.0318, sign_err_lsb 0.0109; the slots are read 3 µs after each edge).

**The DAC bench stopped at the −63 to +0 sign edge** ("timestep too small",
blamed on trimref's npn xq8, at tt and fast_cold): with the decoded steering,
each code edge switches the decoder's gates in a few nanoseconds, and the
step control of the 2.6 ms staircase grew past them. 50 ns max step, gmin
1e-11, rshunt 1e12 and trtol 3 each still stopped; trtol 1 and chgtol 1e-16
ran (281 s and 321 s of CPU at tt, the same figures). The bench reads only
settled levels, so the fix is no transient: one DC sweep of a code source
whose bits are B-sources, each code solved from the last (the same LSB, range,
DNL and return figures at tt to the printed digit, 120 s of CPU). The return
bench, which needs a transient for its mismatch samples, carries trtol 1.

**The two DACs took more than half of every whole-multiplier bench's time**
(CI of the trimmed design: 9977 s of CPU in the probe run before the last
levers, against a budget of 9000 s). Each DAC was drawn as 500 instances,
one a unit device and one a unit resistor, so the two added 1000 devices to
the 600 of the rest: x_thd at tt took 223 s of CPU, and 94.5 s on a copy with
the DACs' bodies emptied (both runs side by side on the same loaded machine).
Fix: each unit array is one instance with m set to its count of units
(doc/design.md, The per-pair trim). The kit scales the MOS threshold and
mobility mismatch and the rppd mismatch by 1/√m, but not the MOS's W and L
draws, so the arrays carry more of those than their units would: the judgment
under mismatch is the harder one (trim_return_match 0.207 % worst of 8
samples, against 0.156 %; limit 0.24 %). x_thd at tt then took 140 s and
read −59.480 dBc against −59.486; trim_dac at tt gave every figure to the
printed digit.

**A trimmed sample read 100 %FS of product error at −40 °C** (make
trim-mismatch, sample 1, with the arrays as m): ngspice stopped the DC grid's
transient 153 ns into the supply ramp ("timestep too small" in the output
load's npn), went on into the deck's .control all the same and printed
figures of the part that had run (K = 7e-11), and the trim bench took them as
the sample's. Two faults: the bench read a stopped run as a whole one, and the
start from all nodes at 0 V at −40 °C was at the edge of the step control
(rshunt 1e12 and gear integration stopped as well). Fix: tools/trim.tcl fails
a log that holds ngspice's stop notes (tests/trim.test, aborted-log), and a
deck that it derives from x_thd or dc_grid whose run ngspice stopped runs once
more with trtol 1 (retry-stopped, retry-stops-twice), which ran that grid
(2.778 %FS). At 27 °C on the same sample trtol 1 left the grid's figures the
same to the printed digit and moved thd_dbc from −57.392 to −57.397 dBc, but
the grid took 170 s of CPU against 125 s, so trtol 1 is kept for the runs that
need it.

**The trim record stopped on its first whole run**: scripts/trim_mismatch.tcl
looked for the untrimmed samples' folders as tt_sample_N_temp_T, where signoff
names them tt_temp_T_sample_N. The script had never before reached its record
(the runs that should have made it were cut off), so nothing had read that
path. Fix: the signoff name; runs/trim_mismatch.md is its first record.

## Mismatch

**X-referred offset sigma 24 mV** over 24 samples at tt on the schematic
(sigma 20.2 mV, worst 41.3 mV, in the run on the extracted core that
runs/mismatch.md now holds): x_thd falls to −27.3 dBc (HD2; −26.9 dBc on the
extracted core, mean −41.1 dBc) and the product error rises to 20.5 %FS
(20.1 %FS) in the worst samples. Cause, by analysis against the run: the kit draws each npn13G2
instance's area with sigma 10 % whatever its Nx (its mismatch library, qarea),
so sigma(ΔVBE) = VT × 0.1 ≈ 2.6 mV an instance. The quad's bases carry
2VT·atanh(x) with x = Vx/(Ix·Rx) and Ix·Rx = 0.625 V, so an error ΔVb at the
bases moves X by 0.625 V × ΔVb/(2VT), about 12 ΔVb. The diode pair (6
instances a side) gives sigma 2.6 mV × √(2/6) = 1.5 mV; each quad pair (8
instances a device) 1.3 mV, and X sees the mean of the two pairs, 0.92 mV;
together 1.76 mV, 21 mV at X, of the 24 mV measured on the schematic (20.2 mV
on the extracted core) (the rest: the X
transconductor's input pairs and sinks). The same base error comes after the
atanh, so tanh(atanh(x) + d) ≈ x + d(1 − x²) with d = ΔVb/(2VT): HD2 ≈ d·A/2 at
x amplitude A = 0.64, −39 dBc at one sigma, as the run's mean HD2 reads
(−38.8 dBc). Holding −45 dBc at the worst of 24 samples (about 2.2 sigma)
needs sigma(ΔVb) ≤ 0.4 mV, about 20 times the instances in both the diode pair
and the quad (not simulated: it multiplies each output's collector and
substrate capacitance by the same factor against the 811 Ω loads). Not mended:
the locked rows judge X THD and the product error at the corners without
mismatch, and the untrimmed mismatch row (X feedthrough, 42.1 dB worst) is
met; the datasheet states the offset and the THD under mismatch
(signoff/pending, mismatch-x-offset).

**The cause above was half of it** (design review R9). With each quad pair's
own offset εA (on ep), εB (on en) and the diodes' εD in units of 2VT, the
output carries Iy(1 − x²)·[(εA − εB) + y(εA + εB + 2εD)]. The first term is
even in x and does not scale with Vy, and no X offset trim removes it; the
second is the X-referred offset. Splitting each of the 24 samples' DC grids
(runs/mismatch_split.md, a fresh run of the same configuration) gave an rms
of 14.6 mV of output for the even term at Vy = 0 and 7.9 mV for the odd term
at Vy = 0.4 V, and the two together predict the HD2 of every sample above
−36 dBc within 1.4 dB (samples 6 and 20: −26.2 and −28.6 dBc predicted,
−26.9 and −28.5 simulated); for milder samples other HD2 sources show, up
to 6.5 dB apart. Fix: the per-pair trim (doc/design.md, The per-pair trim);
its record is runs/trim_mismatch.md.

**The pair trim left the X transconductor's own offset.** The first trim
record (make trim-mismatch on commit a51ef46) held X THD on all 24 samples,
but sample 23's product error stayed at 3.39 %FS after trim. Its X offset
(−8.98 mV, 1.81 %FS) was the largest share, and over the 24 samples the X
offset after trim was 5.57 mV rms. The pair trim nulls every term behind the
diodes, so what is left is the X transconductor's own current error between
the follower drains. The block bench xgm_offset (make xgm-offset, on a work
tree of commit 7524380) put it at 3.81 mV rms on signoff's 24 samples, with
the fold sinks at 4.69 mV rms when only they carried mismatch, the input pairs
at 2.13 and the top sources at 2.08. A scratch run of the X transconductor
alone (seeds 1 to 24, not kept) gave 3.7 mV rms for the fold sinks'
common-mode part by itself: two 5/1 µm devices a side at 50 µA, whose VT
mismatch reaches the input only through the input pairs' gm. Fix: the fold
sinks as three 30/6 µm units plus one 10/2 µm common-mode unit (25 µA, xcmfb's
MCD and MDD to match), the top sources and tails 60/3 µm, the input devices
two 40/2 µm units (doc/design.md, The X transconductor's offset).
runs/xgm_offset.md now gives 2.18 mV rms. The trim record on commit 2052463
(runs/trim_mismatch.md) holds every one of the 24 samples: the product error
after trim is 0.49 to 2.53 %FS at 27 C (sample 13, whose X offset of 7.40 mV is
still the largest), the X offset after trim 2.31 mV rms, and x_thd after trim
−54.81, −55.80 and −53.67 dBc worst at 27, −40 and 85 C. The X offset trim
that the pending list named as the next step was not needed, and would have
added a third DAC pair to every bench.

## Crossings

**The stability benches lost their operating point at three crossings** with
the extracted core (runs/crossings.md): at fast_slowpass, tt_xcm10 and
tt_ycm13, 13 of the measuring points of stab_x, stab_xcm, stab_ocm and
stab_bias found none, although KLU finds it at the five locked corners. The log
shows NaN first in the bias block's rppd thermal nodes, then "Transient op
failed, timestep too small"; which points fail changes with any small change to
the deck, so the cause is numerical, as at fast_cold before (Layout, above).
Tried on copies of tt_xcm10's stab_x run, each leaving some point without an
operating point: gmin 1e-11 S; Vx 1 mV off idle; nodesets on the core's inner
nets as in core_ybw; a nodeset on the bias reference node; ngspice's transient
operating point with a 5 µs supply ramp, after the other methods and alone.
Every point that converged meets its row (61.7 deg worst), and the schematic
met all four rows at these corners. Open (signoff/pending, crossing-stab-op).

**stab_x and stab_xcm lost their operating point at tt** once the X
transconductor was sized for its offset (larger input pairs and fold sinks):
one of the three measuring points of each ended in "Transient op failed,
timestep too small". On a copy of the stab_x run, `rshunt = 1e12` with KLU
found it, as did the default solver, and gave the same phase margins to four
digits (72.0954 degrees at idle). Fix: loops.spice takes `rshunt = 1e12`, as
x_bw and y_bw did before. The four stability benches then met their rows at
the five corners, and at the three crossings above every measuring point
found its operating point (`signoff sim benches/crossings/crossings.toml
stab_x stab_xcm stab_ocm stab_bias --corner C` for fast_slowpass, tt_xcm10 and
tt_ycm13, commit 2052463): x_loop_pm 72.1, x_cm_pm 70.6, out_cm_pm 76.5 and
bias_pm 73.6 degrees worst, all at tt_ycm13. runs/crossings.md predates this
and was not run again; the other crossing benches did not change.
