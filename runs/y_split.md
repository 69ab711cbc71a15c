# Y path THD split by stage

Bench benches/blocks/y_split.sp: Vy a 0.8 Vpp differential sine (0.4 V
amplitude) at 100 kHz and at 10 MHz, Vx at +0.4 V (ideal X sinks at
x = 0.64), the core's cells (predist, ygm, quad) with ocmfb and the
sign-off fixture's output loads. THD takes harmonics 2 to 9 over one period.
Schematic netlists. The stages are:

1. the Y pair's differential collector current,
2. the current that the next stage passes down to the NMOS fold diodes,
3. the NMOS fold mirrors' output currents into the quad emitters (0 V
   sources between ygm and quad in the bench),
4. the output v(outp,outn).

The pair's collector current can't be probed directly, because the pair's
units are bus-named (XQYP[24] ...) and ngspice's @-vectors stop at the first
bracket. The bench rebuilds it from the PSP devices on the collector node:
their channel current (ids) and their charge currents from the capacitance
matrix and drain junction. The same rebuild applied to the NMOS mirror
output lands within 0.03 dB (tt) of the 0 V source's reading at 10 MHz, which
is printed by the bench as `thd_nmos_rebuilt_*`.

## First Y path (PMOS cascode fold mirrors)

Run on the first Y path (ygm with each collector going straight into a
degenerated PMOS cascode mirror, RL = 816 Ω), with the bench's first version,
whose stage 2 was the PMOS mirror output (MP4P/MP4N drain current) and whose
stage 1 was rebuilt from the input cascode (MP3P/MP3N) and the two mirror
gates (MP1, MP2) on the collector node:

    signoff sim benches/blocks/blocks.toml y_split --corner tt,slow_hot,fast_hot -j 3 --out build/signoff/h1_y_split

| Corner | Stage | THD 100 kHz (dBc) | HD3 100 kHz (dBc) | THD 10 MHz (dBc) | HD3 10 MHz (dBc) |
|---|---|---|---|---|---|
| tt | pair collectors | -61.9 | -61.9 | -59.4 | -59.4 |
| tt | PMOS mirror output | -61.6 | -61.6 | -51.1 | -51.1 |
| tt | NMOS mirror output | -61.7 | -61.7 | -50.4 | -50.5 |
| tt | output | -61.1 | -61.1 | -50.5 | -50.5 |
| slow_hot | pair collectors | -63.4 | -63.4 | -59.8 | -59.9 |
| slow_hot | PMOS mirror output | -60.9 | -61.0 | -49.6 | -49.6 |
| slow_hot | NMOS mirror output | -60.0 | -60.0 | -48.9 | -48.9 |
| slow_hot | output | -59.8 | -59.8 | -49.0 | -49.1 |
| fast_hot | pair collectors | -58.1 | -58.1 | -55.4 | -55.4 |
| fast_hot | PMOS mirror output | -59.1 | -59.1 | -46.0 | -46.0 |
| fast_hot | NMOS mirror output | -59.7 | -59.7 | -45.6 | -45.6 |
| fast_hot | output | -59.2 | -59.2 | -45.7 | -45.7 |

HD2 is below -138 dBc everywhere (no mismatch in this bench). The
fundamental of the differential collector current is 321 µA at tt, 288 µA
at slow_hot and 346 µA at fast_hot.

At 100 kHz every stage sits near the pair's own HD3 (-58 to -63 dBc). At
10 MHz the pair's collector current loses 2.5 to 3.5 dB against 100 kHz (the
moving collector node), but the PMOS fold mirror costs another 8 to 10 dB at
every corner. The NMOS mirror adds 0.4 to 0.7 dB and the quad nothing. So the
PMOS fold mirror sets Y THD. Its input is a weak-inversion diode with about
2.4 pF of gate on the collector node, and its 1/gm moves with the signal
current, so the mirror's pole moves with Vy. The fixed collector node takes
that mirror out of the path, because the collector then feeds a common-gate
device whose source node carries little capacitance.

## Second Y path (fixed collector node)

Run on the second Y path (each collector fed by eight PMOS source units and
held by a common-gate PMOS, RL = 811 Ω), with the bench as it now stands.
Stage 1 is rebuilt from the source units and the common-gate device on the
collector node, and stage 2 is the common-gate drain current:

    signoff sim benches/blocks/blocks.toml y_split --corner tt,slow_hot,fast_hot -j 3 --out build/signoff/h1_y_split2

| Corner | Stage | THD 100 kHz (dBc) | THD 10 MHz (dBc) |
|---|---|---|---|
| tt | pair collectors | -61.9 | -60.5 |
| tt | common-gate output | -61.9 | -61.0 |
| tt | NMOS mirror output | -62.6 | -59.0 |
| tt | output | -61.9 | -59.0 |
| slow_hot | pair collectors | -63.5 | -60.9 |
| slow_hot | common-gate output | -63.5 | -61.8 |
| slow_hot | NMOS mirror output | -63.9 | -59.4 |
| slow_hot | output | -63.3 | -59.3 |
| fast_hot | pair collectors | -58.3 | -57.2 |
| fast_hot | common-gate output | -58.2 | -57.5 |
| fast_hot | NMOS mirror output | -59.2 | -56.2 |
| fast_hot | output | -58.8 | -56.3 |

HD3 is within 0.01 dB of THD in every row, and the rebuilt NMOS output lands
within 0.12 dB of the 0 V source's reading. With the collector held, the
pair loses only 1.0 to 2.6 dB between 100 kHz and 10 MHz, and the
common-gate stage adds no distortion. The 10 MHz output is now 8.5 to 10.6 dB
better than on the first path at these corners, and what remains is the
pair's own HD3 plus 1.3 to 2.4 dB from the NMOS fold mirrors.
