# Reduced extraction of the drawn delay lines

## Failure

With both delay lines simulated as Magic's extraction, the lane and the sweep went over their CPU
lines and the whole CI run over its wall time (`cpu_budget` in `signoff/pending`). Magic writes
16 436 wire capacitors for the strobe line (12 745 couplings between signal nets, 4040 of them
under 0.01 fF) and 4234 for the DQ line, and ngspice loads every one at every Newton iteration.

## Change

`outdrift/pexreduce.py` (`make pex`, after `make layout`) reads Magic's netlist from
`signoff extract signoff/sdl.toml CELL` (build/extracted/CELL.spice) and writes
build/pex/CELL.spice, which `signoff/outdriftslice.toml` names as each drawn cell's `extracted`:

- parallel capacitors between the same two nets are merged;
- a coupling under 0.1 fF, or under 2% of both nets' total capacitance, is grounded: its full
  value goes from each of its two nets to vss, so every net keeps its total exactly;
- the detector flops' nets (`xmpd_[rf]_*`) and their outputs keep every coupling, since their
  flip points move about 13 ps a fF at ss_cold (doc/notes/sdl-detector-layout.md);
- each net's capacitance to each rail is summed into one capacitor per rail (vdd and vss stay
  apart, since the benches move the supply).

| Cell | capacitors in | out | couplings kept | grounded | grounded capacitance |
|---|---|---|---|---|---|
| sdl | 16 436 | 8087 | 4396 | 8349 | 198.7 fF of 6436 fF |
| sdl_dq | 4234 | 2710 | 1405 | 1524 | 46.4 fF of 1992 fF |

signoff's netgen match of the reduced netlists against the schematics passed in every run below.

## Runs

Commit 52b3ec0 (the reduction as committed; later commits change tests and docs only), stock
ngspice build (`FARM_NGSPICE=0`), tt, two runs at once on the shared 8-core machine with other
worktrees' runs beside them (load average 4 to 5), CPU and peak from `/usr/bin/time -v`:

    FARM_NGSPICE=0 signoff sim build/before.toml sdl_sweep --corner tt
    FARM_NGSPICE=0 signoff sim signoff/outdriftslice.toml sdl_sweep --corner tt

"Before" is `build/before.toml`, a copy of `signoff/outdriftslice.toml` without the two
`extracted` keys, which simulates Magic's own extraction; "after" is the committed configuration.

| Bench at tt | Magic's extraction | reduced | ratio |
|---|---|---|---|
| sdl_sweep, user CPU (s) | 1579 | 1370 | 0.87 |
| sdl_sweep, `cpu_s` printed by the bench | 1558 | 1342 | 0.86 |
| sdl_sweep, wall (min) | 26.4 | 22.9 | 0.87 |
| sdl_sweep, peak (MB, time -v) | 1749 | 1744 | 1.00 |
| model, user CPU (s) | not run | 243 (`cpu_sdl_s` 76.1) | |

The lane at tt (`signoff sim build/before.toml lane --corner tt` and the same with
`signoff/outdriftslice.toml`, 52b3ec0, stock build, 128 bits each, run side by side):

| Lane at tt | Magic's extraction | reduced |
|---|---|---|
| user CPU (s, time -v) / `total_cpu_s` | 1199 / 1188.8 | 1080 / 1061.6 (0.89) |
| wall (min) | 21.6 | 19.8 |
| peak (MB, `peak_mb`) | 4164 | 4156 |
| bit errors of 128 | 0 | 0 |
| eye_height_mv / eye_width_ui | 181.974 / 0.8797 | 181.962 / 0.8797 |
| energy_pj_per_bit | 20.22 | 20.20 |
| model_eye_width_error_pct | 4.869 | 4.869 |
| trained codes (fine d / e / m) | 27 / 70 / 113 | 27 / 70 / 113 |

## Figures against Magic's extraction (sdl_sweep at tt, extracted layout, schematic elsewhere)

| Figure | Magic's | reduced | difference | limit |
|---|---|---|---|---|
| step_max_ps | 7.035 | 6.839 | −0.20 | at most 15 |
| fine_step_min_ps | 4.267 | 4.326 | +0.06 | |
| coarse_step_max_ps | 167.11 | 166.24 | −0.88 | |
| range_ps | 2450.2 | 2449.1 | −1.1 | at least 500 |
| span_data_ps | 1394.23 | 1393.85 | −0.38 | |
| rise_fall_max_ps | 25.858 | 25.862 | +0.004 | |
| tap_edge_data_mismatch_ps | 6.252 | 6.386 | +0.13 | |
| codes_per_ui | 91.448 | 91.473 | +0.03 | |
| tap0_ps / tap7_ps | 3809.35 / 4859.82 | 3811.36 / 4860.98 | +2.0 / +1.2 | |

Code by code over the 256 codes of the sweep at tap 0, the data section's delays moved by −3.8
to +1.8 ps (rise) and −3.5 to +2.2 ps (fall), the edge section's by −3.8 to +1.7 and −4.1 to
+1.7 ps, and no single fine step by more than 0.37 ps (data) and 0.45 ps (edge). The two sections
move together: their mismatch moved by 0.13 ps. Each tap segment's delay moved by −0.2 to +2.5 ps.

The model bench on the reduced netlists (`signoff sim signoff/outdriftslice.toml model --corner
tt`, commit 52b3ec0, stock build) gave `mpd_r` at −26.6 ps and `mpd_f` at −9.5 ps from one UI,
against −28.4 and −9.4 ps on Magic's extraction in CI's run of 50a76c0. That is a different run
on a different commit, so the 1.8 ps is not a measured difference of the reduction; the model
bench was not run on Magic's extraction here.

## What was not run

- No corner but tt. `dq_line_match` (2.10 ps at tt against 2 on Magic's) was not run on the
  reduction; each line's delay moves by a few ps, and their difference was not measured.
- No tighter or looser threshold was simulated.

## Outcome

The reduction saves about 13% of the sweep's CPU and 11% of the lane's at tt, not the 40% aimed at: the capacitors that
are left (3691 rail capacitors and 4396 couplings in the strobe line) and the 2953 MOSFETs still
carry most of the device load. The step figures move by a few hundredths of their margin; the
delays by up to 4 ps of about 1.4 to 4.9 ns, which training absorbs, but which reach the DQ
line's match to the strobe line, not yet measured on the reduction.

## Failure at ss_cold, and the reduction taken out of the configuration

With the reduction in the models configuration, `.ci/run` on a fresh clone of 0925a8d (stock
build) failed the row drift_margin at ss_cold: 0.173 UI against 0.2, and the fault
model_phgen_copy could then catch nothing. The model bench at ss_cold, run twice side by side on
that clone (`FARM_NGSPICE=1 signoff sim CONFIG model --corner ss_cold`, faster build), once on the
reduction and once on Magic's extraction (the configuration without the two `extracted` keys):

| Figure at ss_cold | Magic's extraction | Reduced |
|---|---|---|
| drift_margin (ramp down the least) | 0.215 UI | 0.173 UI |
| ramp up / down | 0.279 / 0.242 UI | 0.220 / 0.173 UI |
| samplers' aperture in the error-rate estimate | 6.21 ps | 8.08 ps |
| margin to 1e-12 | 0.230 UI | 0.155 UI |
| codes per UI, mpd_r / mpd_f | 50.62, 5.91 / -1.60 ps | 50.64, 5.79 / -1.74 ps |

Cause: the grounded couplings change the slow corner's clock edges that reach the samplers (their
aperture figure rises by 1.9 ps) and the ramp's margin by 21 ps, though the delay per code and
the detector flip points hardly move; tt, the only corner measured before it went in, showed
none of this. Fix: the two cells' `extracted` keys and the `make pex` step of `.ci/run` are taken
out again, so every bench simulates Magic's own extraction; `outdrift/pexreduce.py` and `make
pex` stay as a tool outside CI. A threshold that holds ss_cold was not searched for.
