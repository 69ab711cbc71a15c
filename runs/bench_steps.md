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
3 us, correlation over 6 to 7 us) was not checked in this round (see the
second round below).

## Second round

Five more benches were checked in the same way, on the same netlist (the
core's extracted netlist, C only, and the other blocks' schematics), each old
deck against its new one with one ngspice thread a run, and each run started as

```
signoff sim signoff/phoquad.toml BENCH --corner CORNER -j 1 --out build/signoff/NAME
```

except x_ft, run as `signoff sim signoff/phoquad.toml x_ft --corner tt
--samples 8 -j 2 --out build/signoff/NAME`. The run names were modold_CORNER
and modnew_CORNER (model), yold_CORNER and y3_CORNER (y_thd), xftold and
xftnew (x_ft), stold_CORNER and stnew_CORNER (startup), powold_tt and
pownew_tt (power). The machine was busier than in the first round (the old
y_thd deck took 284.0 s of CPU at tt, against 246.7 s before), so the CPU
columns compare best within a row.

| Bench | Old setting | New setting | Corner or sample | Figure | Old | New | Difference | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|---|
| model | `tran 10n` in its four decks | `tran 50n` in its four decks | tt | err_pct_fs (%FS) | 0.00719352 | 0.00719352 | 0 | 223.7 | 111.1 |
| model | | | slow_cold | err_pct_fs (%FS) | 0.0114884 | 0.0114884 | 0 | 201.7 | 125.7 |
| x_ft | sine from 3 us, `tran 5n 7u`, read over 6 to 7 us | sine from 2 us, `tran 5n 6u`, read over 5 to 6 us | tt, samples 1 to 8 | ft_db (dB) | see below | see below | at most 0.0001 | 52.6 a sample | 45.5 a sample |
| y_thd | `tran 0.5n 5u`, fourier over 4.9 to 5 us | `tran 0.5n 3u`, fourier over 2.9 to 3 us | tt | thd_dbc (dBc) | -58.6986 | -58.6985 | +0.0001 | 284.0 | 167.3 |
| y_thd | | | slow_hot | thd_dbc (dBc) | -56.9029 | -56.9034 | -0.0005 | 275.9 | 160.3 |
| startup | `tran 20n 40u` | `tran 20n 32u` | tt | settle_us (us) | 0.951025 | 0.951025 | 0 | 128.5 | 123.8, 116.9 |
| startup | | | slow_hot | settle_us (us) | 1.56699 | 1.56699 | 0 | 137.5 | 113.3 |
| power | `tran 10n 5u`, mean over 4 to 5 us | `tran 10n 3u`, mean over 2 to 3 us | tt | power_mw (mW), idd_ma (mA) | 14.689, 4.4512 | 14.689, 4.4512 | 0, 0 | 73.0 | 60.8 |

The y_thd figures were taken from the fourier table in each run's log to
four decimals (thd.tcl prints five digits). A 3.5 us run was tried first
(runs ynew_tt and ynew_slow_hot, 219.1 s and 186.0 s) and gave -58.6986 and
-56.9029 dBc, the old figures to four decimals. The 3 us run (runs y3_tt and
y3_slow_hot) was taken. Against the first round's 0.1 ns, 5 us deck the
figure has now moved by 0.024 dB at tt (-58.722 to -58.6985 dBc) and 0.023 dB
at slow_hot (-56.926 to -56.9034 dBc), of the 0.2 dB allowed. A shorter run
was not tried, because the slowest start-up from all nodes at 0 V ends about
2.6 us into the run (1.57 us after the supply ramp, at slow_hot).

### model

slow_cold was the worst corner in the last recorded run (0.011614 %FS, on the
netlist before the last merge) and is the worst here too. Its decks read each
point at a breakpoint of their own PWL sources, as dc_grid does, so the
coarser step leaves the read times in place. Every fitted parameter that the
bench prints is the same to its six printed digits at both corners, except
the two offsets at the noise floor of the run.

| Parameter | tt old | tt new | slow_cold old | slow_cold new |
|---|---|---|---|---|
| kfs_y_v | 0.629122 | 0.629122 | 0.637222 | 0.637222 |
| kfs_quad_v | 0.629147 | 0.629147 | 0.637194 | 0.637194 |
| k_per_v | 0.999871 | 0.999871 | 1.01309 | 1.01309 |
| vx_fs_v | 0.629216 | 0.629216 | 0.628975 | 0.628975 |
| ix_ua | 301.856 | 301.856 | 277.111 | 277.111 |
| vx_os_mv | 5.26567e-15 | 5.26567e-15 | 5.26365e-15 | 5.26365e-15 |
| vy_os_mv | 1.76139e-10 | 4.01249e-11 | 3.89366e-11 | 4.32328e-11 |
| vout_os_mv | -2.8777e-10 | 1.33449e-10 | 2.03393e-10 | 1.52101e-10 |
| a3x_per_v2 | 0.000764175 | 0.000764175 | 0.00022147 | 0.00022147 |
| a3y_per_v2 | -0.0210864 | -0.0210864 | -0.0178764 | -0.0178764 |
| q3 | 0.00819059 | 0.00819059 | 0.00743787 | 0.00743787 |
| err_pct_fs | 0.00719352 | 0.00719352 | 0.0114884 | 0.0114884 |

The worst grid point stayed at (Vx, Vy) = (-0.5, -0.25) V at tt and
(-0.5, -0.5) V at slow_cold.

### x_ft

The X sine now starts at 2 us, and the correlation covers its fourth period
(5 to 6 us), as it covered the fourth period after 3 us before. Samples 1 to 8
of signoff's fixed draw were run with both decks. Sample 2 is the worst of
these and of the 15 in the first round.

| Sample | Old (dB) | New (dB) | Difference (dB) |
|---|---|---|---|
| 1 | 47.669 | 47.6691 | +0.0001 |
| 2 | 43.1319 | 43.1319 | 0 |
| 3 | 52.9178 | 52.9178 | 0 |
| 4 | 52.6674 | 52.6674 | 0 |
| 5 | 50.1788 | 50.1788 | 0 |
| 6 | 69.2129 | 69.213 | +0.0001 |
| 7 | 59.7094 | 59.7094 | 0 |
| 8 | 55.8283 | 55.8283 | 0 |

offset_mv, which the bench also prints, agreed to six digits on every sample.
The 8 samples took 420.7 s of CPU with the old deck and 364.1 s with the new.
Samples 9 to 24 were not run with the new window.

### startup

The window was cut to 32 us and no shorter, because the later reference
arrives at 11 us and settle_us must still be able to show a time past its
20 us limit for that copy. A 32 us window can show up to 21 us. Every settle
figure (early and late reference, early and late common mode) and both
printed final values agreed to six digits at tt and slow_hot.

The final values, which the deck takes at the window's end, were checked to
be settled with a copy of the old 40 us deck that also prints, for each of
the four signals (v(fb) and the output common mode of both copies), the
largest distance between 32 and 40 us from its value at 40 us (runs
build/signoff/stcheck_tt and stcheck_slow_hot, ngspice run by hand on the
run folder's own deck, 127.3 s and 123.5 s of CPU). The largest was
4.5e-9 % of the final value at slow_hot and 1.7e-9 % at tt, against the 1 %
band, so the value at 32 us stands for the final value.

The new deck was run twice at tt (stnew_tt and stnew2_tt, 123.8 s and
116.9 s). Most of the bench's time goes to the two start-ups, where the steps
are short, so the 8 us removed save less than a fifth of the run.

### power

The power row is judged at tt only, so only tt was run. The idle point comes
from the operating point (dynamic gmin stepping, completed in both runs), and
the mean over 2 to 3 us equals the mean over 4 to 5 us to the five printed
digits. A 2 us lead still exceeds the slowest start-up from all nodes at 0 V
measured above (1.57 us at slow_hot), which covers an operating point that
fails over into a transient.

### Not checked

y_thd and startup were checked at tt and slow_hot, model at tt and slow_cold,
and power at tt. Their other corners were not run. x_ft was checked on samples
1 to 8 at tt, and samples 9 to 24 were not run. The trim benches and noise
were left as they were.

## Third round: the trim benches and noise

Run as `signoff sim signoff/phoquad.toml BENCH --corner CORNER` on the
schematic cells (trim_dac, trim_ref) or the extracted core (noise, trim), with
the old deck kept in a copy of the checkout. Other runs shared the machine.

| Bench | Old setting | New setting | Corner or sample | Figure | Old | New | Difference | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|---|
| trim_dac | 2.6 ms code staircase, `option trtol=1` | one `dc` sweep of the code (bits as B-sources) | tt | lsb_mv, range_mv, dnl_lsb, mismatch_pct | 0.143636, 9.04909, 4.4327e-5, 0.0444475 | the same to the printed digit | 0 | 281 | 120 |
| trim_dac | | | fast_cold | lsb_mv, dnl_lsb, mismatch_pct, fs_loss_pct | 0.11051, 2.775e-5, 0.0663, 0.119 | the same to the printed digit | 0 | not kept | not kept |
| trim search (search.sp) | `tran 10n 40u` | `tran 25n 40u` | sample 1, first pass | each DC point | | | at most 2 uV | 202 | 119 |
| trim | search at 10 ns | search at 25 ns | samples 1 and 2, tt | codes, thd_dbc at 27, -40, 85 C, product_err_pct | see below | see below | 0 | about 1820 | about 1820 |
| noise | settling `tran 10n 8u` | `tran 50n 5u` | tt | dr_db, dr_vy_code0_db, dr_vy_plus_db, dr_vy_minus_db | 69.01, 65.496, 64.233, 65.519 | the same | 0 | 188 | 140 |
| noise | | | fast_cold | the same four | 69.622, 66.531, 65.246, 66.587 | the same | 0 | 207 | 139 |
| y_thd | `tran 0.5n 3u` | `tran 1n 3u` | tt | thd_dbc (dBc) | -58.716 | -58.694 | +0.022 | 203.0 | 104.6 |
| y_thd | | | slow_hot | thd_dbc (dBc) | -56.933 | -56.909 | +0.024 | 198.7 | 99.6 |
| x_ft | `tran 5n 6u` | `tran 10n 6u` | tt, samples 1 to 8 | ft_db (dB) | see below | see below | at most 0.0016 | 607.4 (8 samples) | 412.7 (8 samples) |
| trim_ref | one 1.3 ms run at 0.1 us | 1.3 ms at 2 us with `option trtol=1`, then its first 30 us again at 0.1 us | tt | settle_fast_us | 3.7386 | 3.7665 | +0.028 | 227 | 80 |
| trim_ref | | | slow_cold | settle_fast_us | 4.2917 | 4.3227 | +0.031 | not kept | not kept |
| trim_ref | | | slow_hot | settle_fast_us | 4.2564 | 4.3221 | +0.066 | not kept | not kept |

The trim bench at the two CI samples found the same codes with either search
step (knob A −35 and −6, knob B −48 and 29) and printed the same figures:
thd_dbc −58.574 and −56.367 at 27 C, −58.497 and −56.398 at −40 C, −57.043
and −55.631 at 85 C; product_err_pct 1.6674 and 2.1569 at 27 C, 2.578 and
2.962 at −40 C, 3.011 and 3.504 at 85 C. Both runs took about 1820 s of CPU
on a loaded machine, so the bench's CPU was not compared there; the search
deck alone took 202 s and 119 s.

trim_ref's settling figures are the last time point outside a 1 % band, read
on the second run's 0.1 us grid, so they resolve 0.1 us; the new deck's
settle_fast_us lies within that of the old deck's at the three corners
compared, and above it, and its other figures (final currents, drift, supply
step, start-up device current) come from the same long run as before at the
coarser step. These three runs were made before RFP was halved (doc/failures.md,
Trim); with the new RFP the new deck reads 2.95 us at tt and 3.38 us at
slow_hot. Both decks missed the 4 us row at slow_cold and slow_hot before
that change.

x_ft was run as `signoff sim signoff/phoquad.toml x_ft --corner tt --samples 8
-j 2` on copies of the checkout (runs xft_5n, xft_10n and xft_20n, all three
at once beside the trim-mismatch record, so the CPU reads high against the
second round's 45.5 s a sample). ft_db by sample, 5 ns, 10 ns and 20 ns:

| Sample | 5 ns | 10 ns | 20 ns |
|---|---|---|---|
| 1 | 47.6703 | 47.669 | 47.6434 |
| 2 | 43.1356 | 43.1353 | 43.1323 |
| 3 | 52.8798 | 52.8792 | 52.8766 |
| 4 | 52.6884 | 52.6868 | 52.6792 |
| 5 | 50.1775 | 50.1772 | 50.1779 |
| 6 | 69.6893 | 69.6884 | 69.6546 |
| 7 | 59.722 | 59.7216 | 59.7153 |
| 8 | 55.8215 | 55.8211 | 55.8188 |

10 ns moved no sample by more than 0.0016 dB and was taken; 20 ns moved
sample 6 by 0.035 dB and was not (328.6 s for the 8 samples).

y_thd was run with `-j 1` (runs y_old_CORNER and y_new_CORNER, both decks at
once on a machine that also ran the trim-mismatch record, so the old deck's
CPU reads high against the second round's 167.3 s). The step's move is below
0.03 dB at both corners, against the 0.2 dB that a THD figure may move. With
the first round's move from 0.1 ns to 0.5 ns (+0.023 dB at tt, on that day's
netlist), the figure has moved by about +0.05 dB from the 0.1 ns deck.

The trim_dac bench had stopped at tt without `trtol`; the DC sweep replaces
the transient (doc/failures.md, Trim). The trim_top bench was tried at a 50 ns
step with `option trtol=1`: 277 s of CPU against 248 s, and its figures moved,
so it was not taken.

### Not checked

noise was compared at tt and fast_cold, trim_ref at tt, slow_cold and
slow_hot, trim_dac at tt and fast_cold, y_thd at tt and slow_hot; their other
corners were run with the new deck only. x_ft was compared on samples 1 to 8
at tt; samples 9 to 24 were run with the new step only. The trim bench was
compared at its two CI samples only.

### Faults

The two X transconductor faults (tests/faults/xvi_*.patch) were aimed at
k_scale, a dc_grid row at every corner, so each reran dc_grid five times. They
are now aimed at product_tt, the dc_grid row judged at tt alone, which each
fails by far (the product's sign, or a quarter of K): two dc_grid runs in
place of ten, about 590 s of CPU.

## Fourth round: the DAC's unit arrays as m instances

Not a step or window: the trim DAC's netlist. Each DAC was 500 instances, a
unit device and a unit resistor for every unit of its arrays; each unit array
is now one instance with m set to its count of units (doc/design.md, The
per-pair trim), 146 instances a DAC. Runs as `signoff sim
signoff/phoquad.toml BENCH --corner tt -j 1` side by side on a machine that
also ran the trim record, so the CPU figures compare only within a column
pair. The emptied DACs (a copy whose trimdac bodies held no devices, runs
cost_stub) show what the DACs cost before.

| Bench | Figure | Units one for one | Arrays as m | CPU units (s) | CPU arrays as m (s) | CPU without DACs (s) |
|---|---|---|---|---|---|---|
| x_thd, tt | thd_dbc (dBc) | -59.486 | -59.480 | 223.0 | 140.0 | 94.5 |
| trim_dac, tt | lsb_mv, fs_pos_mv, dnl_lsb, mismatch_pct | 0.143636, 9.04909, 4.4327e-5, 0.0444475 | the same | 120 (third round, another load) | 65.3 | |

The first x_thd run of the units one for one, earlier on the same day at a
higher load, took 284.1 s. With the arrays as m, these benches read as in the
last CI run without change at every corner where they were run (runs
merged_op): y_bw, the four stability benches, power and noise (dr_db 69.01 at
tt, 68.416 worst at slow_hot). x_bw lost its operating point at tt and took
`rshunt = 1e12` (doc/failures.md, Trim). trim_top stopped at a code edge
(timestep too small in the output load) and now moves its code bits in
500 ns rather than 200 ns; it reads each slot 50 ns before the slot's end,
3 us after the edge, and gave bit_err_lsb 0.0318 and sign_err_lsb 0.0109.
The trim bench's derived x_thd and dc_grid decks carry `trtol = 1`
(doc/failures.md, Trim): on sample 1 at 27 C the grid's figures were the same
to the printed digit and thd_dbc moved from -57.392 to -57.397 dBc; the grid
took 170 s against 125 s of CPU, the THD deck 121 s against 122 s.

## Fifth round: after CI of commit 3becccb

.ci/run on a clean clone of commit 3becccb (the DAC's arrays as m, the trim
decks at trtol 1) passed in 1683 s of wall time but took 10077 s of CPU,
over the 9000 s budget. Each check below ran the CI run's own decks by hand
(`ngspice -b run.sp` in a copy of the run folder, with the kit's OSDI models,
one thread), the old setting against the new, several runs side by side, so
CPU compares only within a row. The old figures are the CI run's.

| Bench | Old setting | New setting | Corner or sample | Figure | Old | New | Difference | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|---|---|
| startup | `tran 20n 32u` | `tran 50n 32u` | tt | settle_us (us) | 0.963635 | 0.961864 | -0.0018 | 173.4 | 132.7 |
| startup | | | slow_hot | settle_us (us) | 1.56084 | 1.57304 | +0.0122 | 189.5 | 123.6 |
| x_thd | `tran 5n 8u` | `tran 10n 8u` | tt | thd_dbc (dBc) | -59.480 | -59.486 | -0.006 | 158.1 | 102.8 |
| x_thd | | | slow_hot | thd_dbc (dBc) | -58.059 | -58.050 | +0.009 | | 101.2 |
| x_thd | | | fast_hot | thd_dbc (dBc) | -58.360 | -58.359 | +0.001 | | 105.1 |
| x_thd (trim deck) | `tran 5n 8u`, trtol 1 | `tran 10n 8u`, trtol 1 | CI trim sample 1 at 27, -40, 85 C | thd_dbc (dBc) | -57.397, -58.140, -56.466 | -57.393, -58.147, -56.461 | at most 0.007 | | 141.7, 154.4, 116.8 |
| dc_grid | `tran 50n 54u` | `tran 100n 54u` | tt, slow_hot, slow_cold | k_per_v, product_err_pct | 0.999812, 0.209174; 0.979392, 2.10148; 1.01296, 1.3245 | the same | 0 | 196.2 (tt) | 173.1 (tt), 183.0, 191.6 |
| dc_grid (trim deck) | `tran 50n 54u`, trtol 1 | `tran 100n 54u` | CI trim sample 1 at 27 and 85 C | k_per_v, product_err_pct, offsets | 0.994768, 2.32587; 0.98154, 3.58644 | the same | 0 | | 164.0, 164.9 |
| noise | settling `tran 50n 5u` | `tran 50n 3u` | tt, fast_cold, fast_hot, slow_hot | dr_db and the three Vy = 0.4 V figures | 69.01, 65.496, 64.173, 65.112 (tt) | the same at all four corners | 0 | | 191.1 (tt) |
| y_thd | `tran 1n 3u` | `tran 2n 3u` | tt | thd_dbc (dBc) | -58.694 | -58.607 | +0.087 | 254.9 | 156.9 |
| y_thd | | | slow_hot | thd_dbc (dBc) | -56.909 | -56.834 | +0.075 | | 148.1 |

All were taken. y_thd has now moved by about +0.14 dB from the first round's
0.1 ns deck (+0.023, +0.022 and +0.087 dB at tt), within the 0.2 dB that a
THD figure may move. 200 ns max steps for dc_grid read the same figures as
100 ns at the same three corners for no more saving (173.3 s at tt): most of
its time goes to the 25 steps of the staircase, not to the held levels.

Rejected: x_thd at `tran 10n 6u` (fourier over 5 to 6 us). Without mismatch it
read the 8 us figures to 1e-9 dB at tt, slow_hot and fast_hot, but on the trim
deck of CI trim sample 1 it moved thd_dbc by -0.26, -0.13 and -0.31 dB at 27,
-40 and 85 C: a trimmed sample is still settling 5 us into the run (the trim
current settles to 1 % within 3.4 us of the ramp's end, trim_ref_settle).

The trim bench's derived decks run at ngspice's default trtol again, and a
deck whose run ngspice stopped runs once more with trtol 1 (doc/failures.md,
Trim): trtol 1 on every grid deck cost 45 s a deck.

### The budget after the fifth round: not met

.ci/run on a clean clone of commit a51ef46, with nothing else on the machine,
passed (SIGNOFF PASS on both configurations) in 1762 s of wall time and
10548 s of CPU: more than the 10077 s of commit 3becccb, though every change
between them shortened a run. The time of each bench's runs, read from the
run folders' file times (first file written to last) and summed over the
bench's runs, in seconds, CI of 3becccb against CI of a51ef46:

| Bench | 3becccb | a51ef46 | | Bench | 3becccb | a51ef46 |
|---|---|---|---|---|---|---|
| x_ft (24 samples) | 1061 | 1710 | | stab_x | 225 | 326 |
| startup | 1127 | 862 | | stab_xcm | 217 | 299 |
| model | 712 | 799 | | stab_ocm | 232 | 281 |
| dc_grid | 616 | 765 | | plain_quad | 299 | 273 |
| trim (2 samples) | 905 | 745 | | trim_ref | 244 | 235 |
| noise | 636 | 707 | | trim_return | 232 | 231 |
| y_thd | 656 | 659 | | trim_top | 175 | 199 |
| x_thd | 452 | 434 | | y_bw, x_bw, stab_bias, power | 333 | 392 |
| trim_dac | 356 | 316 | | all | 8478 | 9233 |

x_ft and the stability benches did not change, and took 50 % and 30 to 45 %
longer: with eight ngspice runs at once, a run's time depends on what runs
beside it, by more than the fifth round saved. The CPU budget stays open: the
next levers are the trim DAC's decoder (72 of each DAC's 146 instances, in
every bench of the whole multiplier) and a shorter x_ft window at the zero
code, where no trim current settles; and the CPU of each bench run alone, not
side by side, to see where the time goes.

.ci/run on a clean clone of commit d802a89 (the same circuit and decks as
a51ef46; later commits changed documents, records and report scripts) took
1460 s of wall time and 8238 s of CPU, within both budgets, with the same
figures: one pair of runs of the same decks spans 8238 to 10548 s.

## CPU a corner at tt

Measured at tt with `signoff sim signoff/phoquad.toml BENCH --corner tt -j 1`
(runs cost_BENCH), after the changes above. The model bench runs two ngspice
processes side by side. signoff/core.toml was run once whole with
`signoff run signoff/core.toml -j 1` (DRC, LVS, extraction, core_ybw at five
corners and its layout fault). The trim benches and noise were not run here,
and their figures come from the last CI run. The rows for y_thd, x_ft,
startup, power and model give the new decks' CPU from the second round's runs
at tt (y3_tt, xftnew, the mean of stnew_tt and stnew2_tt, pownew_tt,
modnew_tt), taken on a busier machine, so they read a little high against the
other rows.

| Bench | CPU a corner (s) | Runs in CI | CI CPU estimate (s) |
|---|---|---|---|
| y_thd | 167.3 | 5 | 837 |
| x_ft | 45.5 a sample | 24 samples | 1092 |
| startup | 120.4 | 5 | 602 |
| x_thd | 58.8 | 5 | 294 |
| dc_grid | 74.2 | 5 | 371 |
| dc_grid, faults xvi_follower_drains and xvi_rx_width | 74.2 | 10 | 742 |
| x_bw | 17.7 | 5 | 89 |
| y_bw | 17.0 | 5 | 85 |
| stab_x | 36.2 | 5 | 181 |
| stab_xcm | 38.5 | 5 | 193 |
| stab_ocm | 37.1 | 5 | 186 |
| stab_bias | 17.1 | 5 | 86 |
| power | 60.8 | 5 | 304 |
| plain_quad | 28.2 | 5 | 141 |
| model | 111.1 | 5 | 556 |
| signoff/core.toml, whole run | 117.1 | 1 | 117 |
| make typical (dc_grid, x_thd, y_thd at tt, `-j 3`) | 433.6 | 1 | 434 |
| noise | 162 (last CI run) | 5 | 809 |
| trim_dac | 97 (last CI run) | 5 | 483 |
| trim | about 3450 (last CI run, whole row) | 1 | 3450 |
| trim_ref | not measured | 5 | not known |

The rows measured here add up to about 6310 s (105 minutes) of CPU, down
from 7350 s before the second round. With noise, trim_dac and the trim bench
as they stood in the last CI run, make test and make typical come to about
10950 s (183 minutes), before trim_ref, the
Tcl tests and the trim fault's rerun of the trim bench. The trim bench takes
the shorter x_thd and dc_grid decks, so its share should fall, but it was not
rerun here.

make typical itself (`/usr/bin/time make typical`, after `make netlist
layout`) took 298 s of wall time on three cores, where y_thd alone at the old
step took about 16 minutes.

## Sixth round: the KLU solver, x_ft's window and startup's late reference

On commit 2052463 (the X transconductor sized for its offset). The transient
benches of the whole multiplier ran on ngspice's default solver; x_bw, y_bw
and the stability benches already took KLU. Each bench below was run at its
row's corners with the old and the new deck (`signoff sim
signoff/phoquad.toml BENCH -j 3`, runs xoff_v3, ythd_base and xft_old against
klu5, klu_b and xft_new), and the figures were compared. CPU comes from pairs
of runs of the two decks started together by hand (`ngspice -b run.sp` in a
copy of the run folder, one thread), so each pair saw the same load; the
machine was also running the trim record.

| Bench | Old deck | New deck | Corners or samples | Figures compared | Largest difference | CPU old (s) | CPU new (s) |
|---|---|---|---|---|---|---|---|
| x_thd | default solver | `.option klu` | five corners | thd_dbc, hd2_dbc, hd3_dbc | 0 (every printed digit) | 69.3 (tt) | 57.7 |
| y_thd | default solver | `.option klu` | five corners | thd_dbc, hd2_dbc, hd3_dbc | 0 | 119.4 (tt) | 89.3 |
| dc_grid | default solver | `.option klu` | five corners | k_per_v, product_err_pct, vce_max_v, vcb_min_v | 0 | 108.0 (tt) | 87.2 |
| power | default solver | `.option klu` | tt | power_mw | 0 | | |
| startup | default solver, late reference at 10 us, `tran 50n 32u` | `.option klu`, late reference at 5 us, `tran 50n 27u` | five corners | settle_us | 0 (the early settling is the worst at every corner) | 130.6 (tt) | 86.6 |
| x_ft | default solver, `tran 10n 6u`, 5 to 6 us | `.option klu`, `tran 10n 4u`, 3 to 4 us | 24 samples at tt | ft_db | 0.0013 dB (worst sample 43.5484 dB in both) | 53.7 (sample 13) | 30.5 |
| model | default solver in grid.sp | `.option klu` in grid.sp | five corners | err_pct_fs | 0 | | |
| trim_top | default solver | `.option klu` | tt | bit_err_lsb, sign_err_lsb | 0 | | |
| trim (search.sp, and the x_thd and dc_grid decks it derives) | default solver | `.option klu` | CI's two samples at tt, against the same samples of the trim record (make trim-mismatch) | the 16 printed figures: codes, residuals, offsets, thd_dbc and product_err_pct at 27, -40 and 85 C | 0 | | |

All were taken. The late reference of startup still lands 4 us after the
supply ramp, where every corner has settled (1.58 us at slow_hot), and the
window still ends 21 us after it, so a settling time past the 20 us limit
would show. x_ft's sine still starts at 2 us, and its second period is
measured: at the zero code no trim current settles. noise stays on the
default solver, whose .noise is the only one that runs.

### The budget after the sixth round: met by 5 s, not held

.ci/run on a clean clone of commit f7d2278 (the sixth round, the X
transconductor sized for its offset, the grid guard), with nothing else on the
machine, passed in 1503 s of wall time and 8995 s of CPU. The run folders'
file times, summed over each bench's runs, in seconds (wall time of runs that
shared the eight cores, not CPU):

| Bench | Time | | Bench | Time |
|---|---|---|---|---|
| noise | 1022 | | stab_ocm | 381 |
| model | 922 | | dc_grid | 352 |
| trim (2 samples) | 724 | | trim_ref | 343 |
| x_ft (24 samples) | 694 | | stab_xcm | 336 |
| startup | 666 | | y_thd | 321 |
| trim_dac | 479 | | trim_return | 296 |
| plain_quad | 426 | | stab_x, x_thd, trim_top, stab_bias, y_bw, x_bw, power | 1112 |

Against CI of commit a51ef46, x_ft, dc_grid, y_thd, x_thd and startup took
half to two thirds of their time there, and the benches left on the default
solver took longer, since they now share the machine with more of the run.
The noise deck at tt alone took 73 s of CPU (56 s of it in its four
operating-point transients), against about 200 s of wall time a corner here.

## Seventh round: KLU for the remaining benches

On commit e8c6eff, each bench at its row's corners with KLU (run klu6)
against the same bench in CI of commit f7d2278, and CPU from pairs of runs
started together by hand (one thread each).

| Bench | Figures compared | Largest difference | CPU old (s) | CPU new (s) | Taken |
|---|---|---|---|---|---|
| trim_return | mismatch_pct on 8 samples | 0 | 29.6 (sample 8) | 18.3 | yes |
| plain_quad | thd_dbc at five corners | 0 | 41.2 (tt) | 37.9 | yes |
| model's block decks | every printed figure at five corners (the offsets are zero to 1e-9 mV either way) | 0 | 28.0 and 27.8 (quad_block and y_block, tt) | 25.8 and 26.4 | yes |
| trim_ref | every printed figure at five corners | 0.02 % (vdd_settled_v, slow_cold) | 45.5 (tt) | 49.0 | no: slower |
| noise, its operating-point transients only (the point decks drop KLU for .noise) | every printed figure at five corners | 0 | 82.5 (tt) | 194.1 | no: slower |
| trim_dac | | | | | no: its DC sweep found no operating point at slow_cold, fast_cold and fast_hot |

## Eighth round: CI of commit 1b63d7d, and the spread between machines

.ci/run on a clean clone of commit 1b63d7d (the emitter resistors of the
predistortion diodes; otherwise the decks of commit 954ee4b, the seventh
round), with an empty HOME and nothing else running, passed in 667 s of wall
time and 3485 s of CPU (user plus system, as .ci/run prints it), against the
1800 s and 9000 s of the budget. The CPU of each bench's runs was sampled
once a second from /proc during that run by a scratch script (not kept),
which saw 3359 s of the 3485 s (a process's last second before it ends is
missed):

| Bench | CPU (s) | | Bench | CPU (s) |
|---|---|---|---|---|
| trim (2 samples, with its checks) | 563 | | stab_ocm | 120 |
| model | 341 | | stab_x | 118 |
| x_ft (24 samples) | 314 | | stab_xcm | 117 |
| noise | 236 | | x_thd | 112 |
| startup | 208 | | trim_ref | 99 |
| dc_grid | 176 | | plain_quad | 90 |
| y_thd | 153 | | trim_top | 85 |
| trim_dac | 148 | | trim_return (8 samples) | 79 |
| the three faults' reruns | 142 | | make typical (dc_grid, x_thd, y_thd at tt) | 75 |
| core_ybw (signoff/core.toml) | 58 | | stab_bias, y_bw, x_bw, power | 107 |

The same kind of run of commit f7d2278 took 1503 s and 8995 s on the
machine of an earlier session. The decks changed little between the two
(KLU in trim_return, plain_quad and the model's block decks, which the
seventh round measured at 62 %, 92 % and 92 % of their CPU), so most of the
factor of 2.6 is the machine's: benches whose decks the seventh round
measured there ran here in about half the CPU (plain_quad 37.9 s at tt
there, 90 s over five corners here; trim_return 18.3 s a sample there,
79 s over eight samples here). Scaled by those per-bench ratios the run
would take about 7000 s of CPU on that machine, and scaled by the whole run's
ratio of 2.6 about 9000 s, so on a machine like that one the budget would be
at its edge again. On this machine, where the budget is set, it is met with
5515 s to spare.

.ci/run on a clean clone of commit 8bd9db6 (the base resistors in place of
the emitter resistors, the same decks), the same way, passed in 622 s of wall
time and 3215 s of CPU.
