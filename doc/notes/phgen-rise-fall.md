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

## Still open: the latest delay line's output stage

With the delay line at bf9dcae (output stage 1.5/6 um, no pre-driver, edges of 58 and 62 ps at
ss_cold where the first lane's gave 101 and 75 ps), the DQ path deck gives the phase generator
−11.3 ps on the data path and 11.4 and 11.6 ps at the divider inputs at ss_cold, −3.2, 4.2 and
3.6 ps at ss_hot, and −6.2, 6.8 and 6.7 ps at ff_hot. The split-alone deck with a copy of that stage gives −11, −8, −4 and −7 ps at
ss_cold, tt, ss_hot and ff_hot. The first lane's slow rises had hidden a skew of about −5 to −8 ps
that the split shows with even edges; the input inverter's low threshold at ss_cold adds the rest.
Raising the input pair's P/N ratio together (1/2.5 and 2/5 um) changes nothing, since the pair
cancels its own skew; a 2/4 um second inverter behind a 1/2.5 um input moves the split by about
+12 ps at every corner (+1, +1, +7, +1 ps with the new stage, +11, +8, +15, +7 with the old). A
split whose delay does not depend on the driver's edges, or a retune once the delay line's output
stage is final, is still to be done.
