# Emitter resistance in the predistortion diodes against x_thd

Why REP and REN (xschem/predist.sch) are there and why 0.89 ohm.  At the zero
trim code, commit 954ee4b read x_thd -59.313 dBc at tt and -57.77 dBc at
slow_hot on the extracted core, against -60.34 and -59.06 dBc (fast_hot)
before the trim (design review S3 asks for 0.3 dB).  A fourier table of the
base nets and the output at tt (schematic core) showed the HD3 of the output
in two parts: one in phase with the fundamental's cube (-1.38e-4 V of
0.160 V), which a series resistance on either side of the translinear loop
moves, and one in quadrature (0.93e-4 V, about -64.7 dBc), which it does not.
The in-phase part is the quad's larger ohmic drop (its own rb and re, and the
trim resistor Rt carrying the quad's base current) against the diodes'; a
resistance in series with each diode's emitter balances it.

## How the figures were made

x_thd's bench (benches/x_thd.sp, 0.8 Vpp differential at 1 MHz, Vy = +0.4 V)
through `signoff sim` at each corner, on 2026-12-25.  "Schematic core" rows
ran a copy of signoff/phoquad.toml without the core's layout key, with the
core's netlist (build/core/core.spice) edited by a short scratch script (not
kept) to add the element named in the first column; "ideal" is a plain
resistor without tempco, "rsil" the kit's device.  The last rows are the
design as committed, on the extracted core (signoff/phoquad.toml).

| Variant (each diode) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| none (954ee4b, schematic core) | -59.622 | -60.312 | -58.202 | -60.307 | -58.464 |
| Rt shorted (1 mOhm), for reference | -60.031 | | -58.800 | | |
| base resistor 400 ohm (ideal) | -63.300 | -65.047 | -60.988 | -62.249 | -60.760 |
| base resistor 600 ohm (ideal) | -64.545 | -66.366 | -59.515 | -63.356 | -61.900 |
| emitter 0.5 ohm (ideal) | -63.374 | -65.399 | -59.988 | -68.277 | -61.552 |
| emitter 0.8 ohm (ideal) | -64.672 | -66.127 | -60.755 | -66.344 | -63.088 |
| emitter 1.0 ohm (ideal) | -64.321 | -64.489 | -61.013 | -62.866 | -63.503 |
| emitter 1.3 ohm (ideal) | -62.409 | -61.338 | -60.922 | -58.905 | -62.840 |
| emitter 1.6 ohm (ideal) | -60.125 | -58.643 | -60.304 | -56.080 | -61.181 |
| emitter 3 ohm (ideal) | -52.708 | -51.172 | -55.351 | -48.752 | -53.869 |
| emitter rsil w=12u l=0.5u (1.04 ohm) | -64.126 | -65.761 | -60.945 | -66.456 | -63.268 |
| emitter rsil w=14u l=0.5u (0.89 ohm) | -64.634 | -66.343 | -61.043 | -68.255 | -63.501 |
| **committed: 2 x rsil w=7u l=0.5u, extracted core** | **-63.705** | **-65.396** | **-60.230** | **-67.327** | **-62.599** |

All figures are THD in dBc.  The hot corners want about 1 ohm and the cold
ones about 0.6 to 0.8 ohm; rsil's +0.31 %/K (the kit's tc1) moves its value
that way, which is why the rsil rows beat a fixed resistor of the same value
at the worst corner.  A base resistor works too (Rd over beta), but 400 to
600 ohm in each diode's base would add about 3 nV/rtHz at bp and bn; the
emitter resistor's 0.89 ohm adds 0.12 nV/rtHz.

The two units of each net sit one at each end of its emitter plate in the
drawn core (layout/core.tcl), so the diode row's mean emitter still reaches
the quad's base risers symmetrically.

## What else moved (extracted core, same day, `signoff sim`)

| Row | before (CI of f7d2278) | with REP/REN |
|---|---|---|
| y_thd tt / worst | -58.609 / -56.826 (slow_hot) | -58.601 / -56.824 (slow_hot) |
| k_scale tt / worst | 1.00059 / 0.98006 (slow_hot) | 1.0088 / 1.0283 (fast_cold) |
| product_tt | 0.2286 %FS | 0.4408 %FS |
| product worst | 2.0324 %FS (slow_hot) | 2.402 %FS (fast_cold) |
| x_bw tt / worst | 62.08 / 38.77 MHz | 62.09 / 38.77 MHz |
| dynamic_range tt / worst | 69.01 / 68.418 dB | 69.03 / 68.431 dB |
| trim bench, tt, 2 samples: x_thd at 27 / -40 / 85 C, worst | -56.18 / -58.24 / -54.06 dBc | -62.00 / -62.41 / -60.02 dBc |
| trim bench: product error at 27 / -40 / 85 C, worst | 1.30 / 1.79 / 2.62 %FS | 1.89 / 3.51 / 2.36 %FS |

K rises by about 0.9 %: the diodes' small-signal resistance grows from about
87 to 88 ohm a side; the product rows follow.  stab_x, stab_xcm, y_bw, power,
startup, plain_quad and trim_top read as before at tt.
