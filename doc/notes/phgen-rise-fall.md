# Rise-fall difference of the phase generator's split and data copy

The split drove its pass gate straight from the input, so the delay line's output carried the third
inverter's gate (3/6 um) through the pass gate besides the first inverter: about 12 um of gate,
where the delay line's output stage (1/2.7 um) is sized for one 1/2 um inverter and 20 fF. Its edges
slowed, and the split's delay from the input's mid-supply crossing then depended on them. In a deck
of the split alone (bench source through three inverters ending in the delay line's output stage),
the t − c crossing's rise-fall difference was −4 to −2 ps with that stage driving, +2 to +8 ps
with a 2/4 um driver (the phase generator deck's old stimulus) and −16 to −5 ps with a 0.6/1.6 um
driver with 30 fF. In the DQ path deck (`dq-path-trace.md`) the data copy added −6.2 ps at ss_cold
and −5.0 ps at tt against the 5 ps budget, and the data and edge divider inputs −2 to −4 ps.

The data copy's pull-ups were 1 um, weak against the latch's keepers: dq and dqb edges were 32 to
49 ps apart, the crossing followed the slow side, its rises after a lone zero came up to 8 ps early
(10 ps of added spread at ss_cold), and dqin to dq was 45 to 60 ps slower than ckd to ckd0.

Fix: a 1/2 um input inverter and a 2/4 um twin ahead of the split, so the delay line sees the load it
is sized for and the split sees the same edges from any driver; data copy pull-ups of 3 um (the
dummy load on the split outputs down from 4 to 3 um so both splits still carry the same gate). The
phase generator deck now drives its inputs through a copy of the delay line's output stage with a
20 fF route.

Phase generator deck (`benches/blocks/phgen.sp`, one rising and one falling data edge, the 11th
to 13th strobe periods), before and after, with the new stimulus:

| Figure (ps) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| data path rise − fall, before | −5.5 | −3.7 | −5.2 | −1.7 |
| data path rise − fall, after | −0.9 | −0.9 | 2.7 | −0.6 |
| data divider input rise − fall, before | −4.0 | −0.8 | −2.5 | −1.4 |
| data divider input rise − fall, after | −2.0 | −0.7 | 2.5 | −1.5 |
| quadrature error, before | 10.2 | 11.1 | 11.5 | 4.7 |
| quadrature error, after | 6.7 | 8.2 | 4.3 | 3.6 |
| dq to dqb edge skew, before | 35.9 | 48.2 | 49.6 | 32.1 |
| dq to dqb edge skew, after | 16.0 | 25.8 | 19.7 | 6.7 |

The split still depends on its driver: with the old 2/4 um stimulus its divider input difference
is +8.5 ps at ss_hot in the split-alone deck, with a 0.6/1.6 um driver and 30 fF −17 ps at
ss_cold. The input inverter's switching threshold sits 60 to 70 mV below mid-supply at ss_cold for
any P/N ratio of the standard devices (both thresholds take most of the 1.71 V), so slow input
edges there always read early on the rise and late on the fall.

Delays in the same deck (ps), ckd to ckd0 / dqin to dq (crossing of dq and dqb), and their growth
for a 5 % lower supply:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| delays, before | 339 / 388 | 436 / 497 | 450 / 502 | 283 / 327 |
| delays, after | 404 / 419 | 516 / 529 | 534 / 540 | 338 / 359 |
| growth at 0.95 VDD, before | 34.0 / 36.4 | 64.8 / 67.1 | 47.6 / 47.2 | 20.9 / 22.5 |
| growth at 0.95 VDD, after | 39.4 / 37.9 | 74.2 / 69.7 | 54.8 / 50.1 | 24.2 / 23.6 |

The input pair adds 65 to 80 ps to both paths alike. The data copy now follows the clock path
within 5 to 21 ps instead of 44 to 61 ps; for a 5 % supply step the two delays move apart by up to
4.6 ps at the slow corners, against 2.4 ps before, because the wider pull-ups put more of the data
crossing on PMOS edges that the clock phases do not use. Supply power of the phase generator with
the eight samplers rose from 3.01 to 3.16 mW at tt.

## The latest delay line's output stage

With the delay line at bf9dcae (output stage 1.5/6 um, no pre-driver, edges of 58 and 62 ps at
ss_cold where the first lane's gave 101 and 75 ps), the DQ path deck gives the phase generator
−11.3 ps on the data path and 11.4 and 11.6 ps at the divider inputs at ss_cold, −3.2, 4.2 and
3.6 ps at ss_hot, and −6.2, 6.8 and 6.7 ps at ff_hot. The split-alone deck with a copy of that stage gives −11, −8, −4 and −7 ps at
ss_cold, tt, ss_hot and ff_hot. The first lane's slow rises had hidden a skew of about −5 to −8 ps
that the split shows with even edges; the input inverter's low threshold at ss_cold adds the rest.
Raising the input pair's P/N ratio together (1/2.5 and 2/5 um) changes nothing, since the pair
cancels its own skew; a 2/4 um second inverter behind a 1/2.5 um input moves the split by about
+12 ps at every corner (+1, +1, +7, +1 ps with the new stage, +11, +8, +15, +7 with the old).

## Cause of the data copy's rise-fall difference with the 1.5/6 um output stage

Every inverter of the split has an output rise slower than its fall (P/N of 2 against the kit's
weaker PMOS, worst at ss_cold). A pair of such inverters cancels only if both see the same input
edges. The delay line's new output stage (P/N of 4) hands the split even edges (rise and fall of
about 50 and 55 ps, 20 to 80 %, at ss_cold in the deck below with the delay line itself driving
the data), the 1/2 um input inverter turns them into a slow rise
and a fast fall on na, and the 2/4 um second inverter, fed that slow rise, gives back only part of
its own skew. The first lane's output stage (1/2.7 um) had a slow rise of its own, so the input
inverter's skew was matched upstream and hidden. The input inverter's low switching threshold at
ss_cold adds to its skew there. The core behind the pair (nb to the t − c crossing) adds +1 to
+2 ps at tt, ss_cold and ff_hot and +6 ps at ss_hot; the copy latch and its output stage 0 to −2 ps.

Per stage, in a deck of the phase generator and its eight samplers alone (not kept: data through
two inverters and copies of the delay line's last fine stage, 1.5/5 um with 12 fF, and output
stage, 1.5/6 um with 20 fF; 48 bits of PRBS7), schematic, as contribution to the data's rise −
fall delay (ps):

| Stage | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| input inverter, 1/2 um | −12.7 | −23.1 | −10.7 | −6.3 |
| second inverter, 2/4 um | +3.8 | +11.4 | +0.4 | −1.6 |
| input inverter, 1/2.35 um | not run | −17.1 | −4.6 | not run |
| second inverter behind it | not run | +13.9 | +2.6 | not run |
| split t − c crossing, 1/2 um input | −7.7 | −10.0 | −4.3 | −7.1 |
| split t − c crossing, 1/2.35 um input | not run | −1.0 | +4.4 | not run |
| dq − dqb crossing, 1/2 um input | −8.5 | −12.1 | −6.1 | −7.2 |
| dq − dqb crossing, 1/2.35 um input | not run | −3.1 | +2.6 | not run |

Input inverters of 1/2.5 um in the same deck gave +0.8, 0.0, +5.7 and +1.0 ps at the dq − dqb
crossing (tt, ss_cold, ss_hot, ff_hot), and a 2/3.2 um second inverter +5.1 ps at ss_cold.

## A wider input on the data copy: tried, not taken

The phase generator deck's stimulus was a copy of the first lane's output stage; it now passes
copies of the delay line's last fine stage (1.5/5 um, 12 fF) and output stage (1.5/6 um, 20 fF).
That change is in the bench, and the "before" rows below are the present cells on it.

Tried on a branch: the data copy's split (`Xsplit_q`) with a 1/2.35 um input inverter through a
`wpa` parameter of `phgen_split`, the clock splits keeping 1/2 um. The input pair then adds −2 to
−3 ps, and the data copy's whole rise-fall difference is centred between the core's ss_hot and
ss_cold shares. It meets the copy's 5 ps at all four corners, but it narrows the samplers' eye at
tt, ss_cold and ss_hot by 0.015 to 0.020 UI (below), where the lane's samplers' eye at ss_hot
already sits at its 0.76 UI budget, and it was not run in the lane. The cells keep the 1/2 um
input until the receiver's +12.9 ps at ss_cold, which the copy now partly offsets, is fixed.

DQ path deck (`outdrift.path`, PRBS7, 144 bits), schematic. Before: the present cells (ss_cold and
ss_hot from the earlier runs of those cells, tt and ff_hot run alongside the trial); after: the
trial.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| samplers_added_pwd_ps, before | −8.19 | −11.06 | −5.23 | −7.24 |
| samplers_added_pwd_ps, after | −1.26 | −2.15 | +3.70 | −1.09 |
| div_d_duty_ps, before / after | 7.26 / 7.19 | −5.2 / −5.21 | 1.9 / 1.79 | 13.84 / 13.75 |
| div_e_duty_ps, before / after | 6.84 / 6.76 | −5.8 / −5.80 | 1.5 / 1.44 | 14.04 / 13.96 |
| quad_path_ps, before / after | 15.64 / 15.63 | 20.9 / 20.87 | 15.2 / 15.18 | 19.11 / 18.93 |
| samplers_eye_ui, before / after | 0.892 / 0.877 | 0.844 / 0.824 | 0.844 / 0.826 | 0.899 / 0.907 |
| sdl_eye_ui (delay line output), after | 0.877 | 0.821 | 0.836 | 0.909 |
| sdl_pwd_ps (delay line output), after | +5.35 | +20.46 | +9.77 | −2.59 |

With the trial the data copy passes the delay line's eye through: the samplers' eye equals the delay line
output's at tt and is within 0.01 UI of it at the other corners. At tt, ss_cold and ss_hot it is
0.015 to 0.020 UI narrower than before because the copy's −5 to −11 ps had offset the rise-fall
difference that the pad, receiver and delay line hand it (+5 to +20 ps, most of it the receiver's
+12.9 ps at ss_cold); with the trial that difference reaches the samplers. At ff_hot, where the delay line's
output is at −2.6 ps, the eye widens by 0.008 UI. The divider figures move by at most 0.2 ps: the
clock splits are unchanged.

Phase generator deck (`benches/blocks/phgen.sp`, with the new stimulus), schematic. Before: the
present cells; after: the trial. The clock figures are the same before and after (within 0.01 ps).

| Figure (ps) | tt | ss_cold | ss_hot | ff_hot | x_sf_cold |
|---|---|---|---|---|---|
| data path rise − fall, before | −6.77 | −10.40 | −4.20 | −6.25 | −17.79 |
| data path rise − fall, after | +0.20 | −1.53 | +4.39 | −0.21 | −9.25 |
| data divider input rise − fall | −7.91 | −10.24 | −4.39 | −7.20 | −19.18 |
| edge divider input rise − fall | −7.94 | −10.24 | −4.39 | −7.19 | −19.17 |
| quadrature error | 12.82 | 17.23 | 11.56 | 9.43 | 22.66 |
| ckd to ckd0 | 389.3 | 494.2 | 515.8 | 327.2 | 429.3 |
| dqin to dq, before / after | 407.3 / 404.9 | 510.8 / 507.7 | 525.1 / 522.2 | 350.8 / 348.7 | 455.6 / 452.4 |
| ckd to ckd0 growth at 0.95 VDD | 36.93 | 70.65 | 51.75 | 22.80 | 59.93 |
| dqin to dq growth, before / after | 35.99 / 35.80 | 66.22 / 65.67 | 47.67 / 47.42 | 22.61 / 22.42 | 57.61 / 57.18 |
| tracking error, before / after | 0.94 / 1.13 | 4.44 / 4.99 | 4.08 / 4.33 | 0.19 / 0.38 | 2.33 / 2.75 |

With the trial the data copy's delay drops by 2 to 3 ps and stays 6 to 23 ps behind the clock path; for a 5 %
supply step the two move apart by 0.2 to 0.55 ps more than before.

Same deck, trial only (data path / divider input rise − fall, quadrature error, tracking error):
x_fs_cold +4.10 / −3.33, 10.36, 1.94; x_ss_cold_high_vdd −1.89 / −10.26, 15.70, 1.11;
x_ff_hot_low_vdd +1.16 / −6.88, 10.37, 1.01; x_ss_cold_low_rc and x_ff_hot_high_rc give the ss_cold
and ff_hot figures exactly (the phase generator holds no kit resistor or capacitor).

## Still open

- The clock splits' own rise-fall difference is over the 5 ps budget at every corner: −7.9, −10.2,
  −4.4 and −7.2 ps at the divider inputs in the phase generator deck with the new stimulus (tt,
  ss_cold, ss_hot, ff_hot; −19.2 ps at x_sf_cold), −8.8, −11.5, −5.5 and −7.9 ps in the phase-generator-alone deck above,
  and it sets the phase generator deck's quadrature error of 9.4 to 17.2 ps. In the DQ path deck it
  offsets part of the strobe's own duty error at ss_cold (ckd_duty_ps −16.46, div_d_duty_ps −5.21):
  giving the clock splits the data copy's input would move div_d_duty_ps there towards −16 ps (an
  estimate from these two figures, not run), and at ff_hot from 13.84 towards 6. The strobe's duty
  error from the receiver has to come down first.
- With the trial the data copy's share varies by 6 ps over the locked corners (ss_cold against ss_hot); the core's
  +6 ps at ss_hot is not understood. At x_sf_cold the data path is at −17.79 ps in the phase generator
  deck (−9.25 with the trial), outside the 5 ps budget.
- Not run with the trial: the DQ path deck at the crossed corners, the phase generator deck
  before the change at the crossed corners other than x_sf_cold, the phase-generator-alone deck with
  the 1/2.35 um input at tt and ff_hot, the lane, and any input inverter size in the DQ path deck
  other than 1/2 and 1/2.35 um.
