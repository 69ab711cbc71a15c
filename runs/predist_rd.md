# Series resistance in the predistortion diodes against x_thd

Why RDP and RDN (xschem/predist.sch) are there and why 418 ohm.  At the zero
trim code, commit 954ee4b read x_thd -59.313 dBc at tt and -57.77 dBc at
slow_hot on the extracted core, against -60.34 and -59.06 dBc (fast_hot)
before the trim (design review S3 asks for 0.3 dB).  A fourier table of the
base nets and the output at tt (schematic core) showed the HD3 of the output
in two parts: one in phase with the fundamental's cube (-1.38e-4 V of
0.160 V), which a series resistance on either side of the translinear loop
moves, and one in quadrature (0.93e-4 V, about -64.7 dBc), which it does not.
The in-phase part is the quad's larger ohmic drop (its own rb and re, and the
trim resistor Rt carrying the quad's base current) against the diodes'; more
series resistance on the diodes' side balances it.  Two places were tried:
the diode's emitter (about 0.9 ohm) and its base (about 400 ohm, acting as
Rd over beta).

## How the figures were made

x_thd's bench (benches/x_thd.sp, 0.8 Vpp differential at 1 MHz, Vy = +0.4 V)
through `signoff sim` at each corner, 2026-12-25 and 26.  "Schematic core"
rows ran a copy of signoff/phoquad.toml without the core's layout key, with
the core's netlist (build/core/core.spice of commit 954ee4b) edited by a
short scratch script (not kept) to add the element named; "ideal" is a plain
resistor without tempco.  "Extracted" rows ran signoff/phoquad.toml itself
(C only, as the sign-off); "RC" rows ran a copy of it with parasitics "rc",
which the sign-off does not use: wire resistance extracted by Magic.  All
figures are THD in dBc; "stopped" is a transient that ngspice stopped
("timestep too small"), which the RC netlists often do.

| Variant (each diode) | View | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| none (954ee4b) | schematic core | -59.622 | -60.312 | -58.202 | -60.307 | -58.464 |
| Rt shorted (1 mOhm), for reference | schematic core | -60.031 | | -58.800 | | |
| emitter 0.5 ohm (ideal) | schematic core | -63.374 | -65.399 | -59.988 | -68.277 | -61.552 |
| emitter 0.8 ohm (ideal) | schematic core | -64.672 | -66.127 | -60.755 | -66.344 | -63.088 |
| emitter 1.0 ohm (ideal) | schematic core | -64.321 | -64.489 | -61.013 | -62.866 | -63.503 |
| emitter 1.3 ohm (ideal) | schematic core | -62.409 | -61.338 | -60.922 | -58.905 | -62.840 |
| emitter 1.6 ohm (ideal) | schematic core | -60.125 | -58.643 | -60.304 | -56.080 | -61.181 |
| emitter 3 ohm (ideal) | schematic core | -52.708 | -51.172 | -55.351 | -48.752 | -53.869 |
| emitter rsil w=14u l=0.5u (0.89 ohm) | schematic core | -64.634 | -66.343 | -61.043 | -68.255 | -63.501 |
| base 400 ohm (ideal) | schematic core | -63.300 | -65.047 | -60.988 | -62.249 | -60.760 |
| base 450 ohm (ideal) | schematic core | -63.701 | -65.556 | -60.785 | -62.517 | -61.053 |
| base 520 ohm (ideal) | schematic core | -64.176 | -66.098 | -60.290 | -62.902 | -61.456 |
| base 600 ohm (ideal) | schematic core | -64.545 | -66.366 | -59.515 | -63.356 | -61.900 |
| none (954ee4b) | RC | | | | -59.264 | -57.825 |
| emitter, 2 x rsil w=7u l=0.5u (commit 5567a3a) | extracted | -63.705 | -65.396 | -60.230 | -67.327 | -62.599 |
| emitter, 2 x rsil w=7u l=0.5u (commit 5567a3a) | RC | stopped | | stopped | -45.154 | -49.640 |
| base, 2 x rppd w=2u l=6.8u (457 ohm) | extracted | -62.984 | -65.086 | -59.708 | -62.055 | -60.349 |
| base, 2 x rppd w=2u l=6.8u (457 ohm) | RC | -62.674 | | -59.901 | -60.890 | -59.980 |
| base, 2 x rppd w=2u l=5.6u (about 385 ohm) | extracted | -62.452 | -64.449 | -60.142 | -61.712 | -59.979 |
| **base, 2 x rppd w=2u l=6.2u (418 ohm), committed** | **extracted** | **-62.730** | **-64.800** | **-59.964** | **-61.885** | **-60.165** |
| base, 2 x rppd w=2u l=6.2u (418 ohm) | RC | stopped | stopped | -60.129 | -60.737 | stopped |

The emitter resistor did best on the sign-off's view, but its 0.89 ohm is of
the size of the wiring that the C-only extraction leaves out: the RC netlist
put about 2 to 3 ohm of plate and landing between the diodes' emitters and
the rsil units (a lumped star of 2.08, 2.98 and 2.05 ohm), and x_thd fell to
-45.2 dBc at fast_cold, where the design without it had read -59.3 dBc in the
same view.  In the base, the resistor is hundreds of ohms and carries only
the base current, so a few ohms of wire beside it change nothing, and the RC
view reads within about 1.2 dB of the C-only one.  The base resistor's
noise reaches bp and bn (2.6 nV/rtHz a side at 418 ohm); at Vy = 0, where the
dynamic-range row is judged, the two pairs cancel it.

## What else moved with the base resistors (extracted core, `signoff sim`)

| Row | before (CI of f7d2278) | with RDP/RDN (l=6.2u) |
|---|---|---|
| y_thd tt / worst | -58.609 / -56.826 (slow_hot) | -58.602 / -56.824 (slow_hot) |
| k_scale tt / worst | 1.00059 / 0.98006 (slow_hot) | 1.0053 / 1.0208 (fast_cold) |
| product_tt | 0.2286 %FS | 0.3371 %FS |
| product worst | 2.0324 %FS (slow_hot) | 2.067 %FS (fast_cold) |
| x_bw tt / worst | 62.08 / 38.77 MHz | 62.12 / 38.79 MHz |
| dynamic_range tt / worst | 69.01 / 68.418 dB | 69.02 / 68.435 dB |
| noise at Vy = 0.4 V, zero code, tt (dr_vy_code0_db, no row) | 65.70 dB (commit 954ee4b, `signoff sim`) | 64.76 dB |
| trim bench, tt, 2 samples: x_thd at 27 / -40 / 85 C, worst | -56.18 / -58.24 / -54.06 dBc | -59.98 / -58.66 / -59.12 dBc |
| trim bench: product error at 27 / -40 / 85 C, worst | 1.30 / 1.79 / 2.62 %FS | 1.86 / 3.41 / 1.93 %FS |
| model_agreement, tt | 0.0075 %FS | 0.0079 %FS |

stab_x, startup and plain_quad read as before at tt.
