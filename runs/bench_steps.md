# Bench steps and windows against CI time

CI has a budget of 30 minutes on 8 cores and 150 minutes of CPU (user plus
system), so the longest benches were given a coarser time step or a shorter
window where a check showed the figure unmoved. Every check below compares the
old deck with the new one on the same netlist (the core's extracted netlist, C
only, and the other blocks' schematics), at tt and at the row's worst corner,
with one ngspice thread a run. No row, corner, sample or limit was changed.

Each run was a single bench, started as

```
signoff sim signoff/phoquad.toml BENCH --corner CORNER -j 1 --out build/signoff/NAME
```

and x_ft as `signoff sim signoff/phoquad.toml x_ft --corner tt --samples 15 -j 1`
(old deck) and `-j 2` (new deck). CPU is the user plus system time of the whole
`signoff sim` command from /usr/bin/time, so it includes about 5 s of signoff's
own work (the core's extraction) a run. Other runs shared the machine,
so wall times are loose and CPU times are the measure.

## Checks

| Bench | Old setting | New setting | Corner or sample | Figure | Old | New | Difference | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|---|
| y_thd | `tran 0.1n 5u 0 0.1n` | `tran 0.5n 5u 0 0.5n` | tt | thd_dbc (dBc) | -58.722 | -58.699 | +0.023 | 983.5 | 246.7 |
| y_thd | | | slow_hot | thd_dbc (dBc) | -56.926 | -56.903 | +0.023 | 1115.0 | 242.7 |
| x_thd | `tran 1n 8u 0 1n` | `tran 5n 8u 0 5n` | tt | thd_dbc (dBc) | -58.148 | -58.145 | +0.003 | 211.8 | 58.8 |
| x_thd | | | fast_hot | thd_dbc (dBc) | -57.038 | -57.038 | 0 | 212.5 | 56.5 |
| dc_grid | `tran 10n 54u 0 10n` | `tran 50n 54u 0 50n` | tt | k_per_v, product_err_pct, vce_max_v | 0.99981, 0.2094, 1.1695 | 0.99981, 0.2094, 1.1695 | 0, 0, 0 | 147.2 | 74.2 |
| dc_grid | | | slow_hot | k_per_v, product_err_pct, vce_max_v | 0.97939, 2.1019, 1.1128 | 0.97939, 2.1019, 1.1128 | 0, 0, 0 | 154.0 | 69.5 |
| dc_grid | | | slow_cold | k_per_v, product_err_pct, vce_max_v | 1.013, 1.3245, 1.2576 | 1.013, 1.3245, 1.2576 | 0, 0, 0 | 158.2 | 78.7 |
| startup | `tran 5n 50u 0 5n` | `tran 20n 40u 0 20n` | tt | settle_us (us) | 0.96359 | 0.95103 | -0.0126 | 483.6 | 121.4 |
| startup | | | slow_hot | settle_us (us) | 1.5835 | 1.5670 | -0.0165 | 516.9 | 128.6 |
| x_ft | `tran 1n 7u 0 1n` | `tran 5n 7u 0 5n` | tt, samples 1 to 15 | ft_db (dB) | see below | see below | at most 0.0003 | 175.5 a sample | 51.8 a sample |

The THD rows moved by at most 0.023 dB, well inside the 0.2 dB allowed for a
THD figure. The run names were yold_CORNER and ynew_CORNER for y_thd,
xthdold_CORNER and xthdnew_CORNER for x_thd, dcold_CORNER and dcnew_CORNER for
dc_grid, stold_CORNER and stnew_CORNER for startup.

dc_grid reads each point at a breakpoint of the deck's own PWL sources, so the
coarser step leaves the read times where they were, and the three figures
agree to every printed digit. Its offsets (y_offset_mv, x_offset_mv) sit at
the noise floor of the run in both decks (below 1e-3 mV). Note that
tools/trim.tcl derives its x_thd and dc_grid decks from these two benches, so
the trim bench takes the new steps as well. Its include and instance lines are
unchanged.

### startup

settle_us is the last time point outside the 1 % band, so it is read on the
step grid and can fall short by up to one step. The new figure lies 13 ns and
17 ns below the old, within one 20 ns step, against a limit of 20 us. The
window was checked apart from the step with `tran 20n 50u 0 20n` (runs
stvar_tt and stvar_slow_hot, 154.8 s and 166.9 s): every printed figure was
the same as with the 40 us window, so the final values at 40 us equal those
at 50 us. The later reference arrives at 11 us, so a 40 us window can still
show a settling time of 29 us, past the 20 us limit.

| Figure (us) | tt old | tt new | slow_hot old | slow_hot new |
|---|---|---|---|---|
| settle_ref_early_us | 0.81691 | 0.81468 | 1.4235 | 1.4243 |
| settle_cm_early_us | 0.96359 | 0.95103 | 1.5835 | 1.5670 |
| settle_ref_late_us | 0.0325 | 0.025806 | 0.50656 | 0.50189 |
| settle_cm_late_us | 0.1725 | 0.14608 | 0.66156 | 0.63663 |
| settle_us | 0.96359 | 0.95103 | 1.5835 | 1.5670 |

### x_ft

Samples 1 to 15 of signoff's fixed draw (runs xftold and xftnew). Sample 15
was the worst sample in runs/mismatch.md, on the netlist before the trim
cells. On the present netlist it reads 55.26 dB, and the worst of these 15 is
sample 2.

| Sample | Old (dB) | New (dB) | Difference (dB) |
|---|---|---|---|
| 1 | 47.6692 | 47.6690 | -0.0002 |
| 2 | 43.1320 | 43.1319 | -0.0001 |
| 3 | 52.9180 | 52.9178 | -0.0002 |
| 4 | 52.6674 | 52.6674 | 0 |
| 5 | 50.1789 | 50.1788 | -0.0001 |
| 6 | 69.2132 | 69.2129 | -0.0003 |
| 7 | 59.7095 | 59.7094 | -0.0001 |
| 8 | 55.8284 | 55.8283 | -0.0001 |
| 9 | 59.1143 | 59.1146 | +0.0003 |
| 10 | 50.9647 | 50.9646 | -0.0001 |
| 11 | 53.8055 | 53.8055 | 0 |
| 12 | 49.6486 | 49.6485 | -0.0001 |
| 13 | 43.7288 | 43.7287 | -0.0001 |
| 14 | 56.2295 | 56.2295 | 0 |
| 15 | 55.2569 | 55.2569 | 0 |

The 15 samples took 2631.9 s of CPU with the old deck and 777.1 s with the
new. Samples 16 to 24 were not run, because the old deck needs about 3 minutes
a sample and the time for this check did not allow it. The window (sine from
3 us, correlation over 6 to 7 us) was not checked and is unchanged.

## CPU a corner at tt

Measured at tt with `signoff sim signoff/phoquad.toml BENCH --corner tt -j 1`
(runs cost_BENCH), after the changes above. The model bench runs two ngspice
processes side by side. signoff/core.toml was run once whole with
`signoff run signoff/core.toml -j 1` (DRC, LVS, extraction, core_ybw at five
corners and its layout fault). The trim benches and noise were not run here,
and their figures come from the last CI run.

| Bench | CPU a corner (s) | Runs in CI | CI CPU estimate (s) |
|---|---|---|---|
| y_thd | 246.7 | 5 | 1234 |
| x_ft | 51.8 a sample | 24 samples | 1243 |
| startup | 121.4 | 5 | 607 |
| x_thd | 58.8 | 5 | 294 |
| dc_grid | 74.2 | 5 | 371 |
| dc_grid, faults xvi_follower_drains and xvi_rx_width | 74.2 | 10 | 742 |
| x_bw | 17.7 | 5 | 89 |
| y_bw | 17.0 | 5 | 85 |
| stab_x | 36.2 | 5 | 181 |
| stab_xcm | 38.5 | 5 | 193 |
| stab_ocm | 37.1 | 5 | 186 |
| stab_bias | 17.1 | 5 | 86 |
| power | 79.0 | 5 | 395 |
| plain_quad | 28.2 | 5 | 141 |
| model | 190.8 | 5 | 954 |
| signoff/core.toml, whole run | 117.1 | 1 | 117 |
| make typical (dc_grid, x_thd, y_thd at tt, `-j 3`) | 433.6 | 1 | 434 |
| noise | 162 (last CI run) | 5 | 809 |
| trim_dac | 97 (last CI run) | 5 | 483 |
| trim | about 3450 (last CI run, whole row) | 1 | 3450 |
| trim_ref | not measured | 5 | not known |

The rows measured here add up to about 7350 s (123 minutes) of CPU. With
noise, trim_dac and the trim bench as they stood in the last CI run, make test
and make typical come to about 12000 s (200 minutes), before trim_ref, the
Tcl tests and the trim fault's rerun of the trim bench. The trim bench takes
the shorter x_thd and dc_grid decks, so its share should fall, but it was not
rerun here.

make typical itself (`/usr/bin/time make typical`, after `make netlist
layout`) took 298 s of wall time on three cores, where y_thd alone at the old
step took about 16 minutes.
