# Master phase detector of the strobe delay line

## The first cut flipped at 0.8 UI

The first cut had one flop, D the master output, clocked by the rise of `outd`. The master reached
D through two inverters, while the clock reached the NMOS of the flop's input pass gate through
one, so that NMOS closed one inverter after the clock edge and a falling D arriving then was passed
only by the PMOS, which cannot pull the node low; the keeper restored 1. The flop therefore read
the master as late from about 0.8 UI of lag on. A replica with `sdl.sp`'s loads at ss_cold, data
section at code 0, read master codes 34 and 42 (311 and 382 ps of lag) as early and 45 and 52
(410 and 474 ps) as late, with one UI near code 55. A loop on it would give an edge offset 45 to
59 ps short.

## The new circuit

Two flops, the same circuit (`sdl_pd` in `cells/sdl_gen.py`). `mpd_r` takes the master on the rise
of `outd` and reads 1 when the master lags more than one UI; `mpd_f` takes it on the fall of `outd`
and reads 1 when it lags less. Near lock `mpd_r` only sees a falling master near a rising `outd`
and `mpd_f` a rising master near a falling `outd`, so `mpd_f`'s flop is fed with inverted copies
of both, and each flop only has to capture a falling D at a rising clock. The master and `outd`
pass the same inverters to each flop, and `outm`, `outd` and `oute` each drive one equal inverter.

Inside the flop, D and the clock enter equal inverters (db, ckb) with equal gate loads. The
decision stage is a clocked inverter, open while the clock is low, whose two series NMOS are
driven by db and ckb: D falling before the clock means db rises while ckb is still high and ma is
pulled low, D falling after it means ckb has already turned the lower NMOS off. The capture point
is the instant where the two like edges overlap just long enough to pull ma past the latch's
threshold. The series NMOS are 3 µm wide so that this overlap is short. A keeper closes
the master latch while the clock is high, and a slave latch passes the decision to `q`.

A duty error of `outd` moves the two flip points apart, one each way: `mpd_r` flips where the
master's falling lag equals `outd`'s low time, `mpd_f` where its rising lag equals the high time.

## Figures

Deck `benches/blocks/sdl_mpd.sp`: a 1 GHz DQS from a bench source behind 100 Ω through `txdrv`,
the DQS line with its pads, `odt` and `rx` against vref at the link's mid-swing, `route_rx_sdl`
into the sdl; both taps 0, data section at code 0, edge section disabled, master at the code under
test; `outd` and `oute` loaded with a phase generator clock input copy and `route_sdl_pg`. 24 ns
a run, read from 18 ns (6 strobe periods, both edges). Driver `python3 -m outdrift.mpd --corner
CORNER`, schematic. The flip lag is the mean of the lags at the two codes that bracket the flip,
so it carries half a code step of uncertainty.

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| mpd_r flip, lag of the master's fall (ps) | 481.5 | 488.1 | 505.0 | 478.3 | |
| mpd_r flip (UI), error (ps) | 0.963, −18.5 | 0.976, −11.9 | 1.010, +5.0 | 0.957, **−21.7** | ±20 |
| mpd_f flip, lag of the master's rise (ps) | 508.0 | 497.2 | 504.4 | 520.0 | |
| mpd_f flip (UI), error (ps) | 1.016, +8.0 | 0.994, −2.8 | 1.009, +4.4 | 1.040, +20.0 | ±20 |
| outd duty error, half of high minus low time (ps) | 11.2 | 8.7 | 8.7 | 18.0 | |
| mpd_r codes either side, early / late | 93 / 94 | 53 / 54 | 63 / 64 | 165 / 166 | |
| their lags from crossings (ps) | 479.2 / 483.9 | 483.8 / 492.4 | 501.4 / 508.6 | 476.8 / 479.7 | |
| their lags as code times mean step (ps) | 480.3 / 485.5 | 483.8 / 493.0 | 501.1 / 509.0 | 478.3 / 481.2 | |
| mpd_f codes either side, early / late | 98 / 99 | 54 / 55 | 63 / 64 | 179 / 180 | |
| their lags from crossings (ps) | 505.4 / 510.6 | 492.7 / 501.6 | 500.1 / 508.8 | 518.4 / 521.5 | |
| their lags as code times mean step (ps) | 506.1 / 511.3 | 493.0 / 502.1 | 501.1 / 509.0 | 518.8 / 521.7 | |
| master minus data at equal codes, rise / fall (ps) | −0.10 / −0.08 | −0.09 / −0.11 | −0.05 / −0.13 | −0.11 / −0.13 | |
| mean step (ps) | 5.16 | 9.13 | 7.95 | 2.90 | |
| runs | 7 | 6 | 7 | 8 | |

The mean step is taken from codes 0 and the highest code run. Read against the edge each flop
compares (`outd`'s low time for `mpd_r`, its high time for `mpd_f`), the flops' own offsets are
−7.3 / −3.2 / +13.7 / −3.7 ps for `mpd_r` and −3.2 / −11.5 / −4.3 / +2.0 ps for `mpd_f` at tt,
ss_cold, ss_hot and ff_hot, each within half a code step (2.6, 4.6, 4.0 and 1.5 ps). The rest of
each error is the strobe's own duty error at `outd`.

ff_hot misses: `mpd_r` flips 21.7 ps early and `mpd_f` 20.0 ps late. The two flips lie 41.7 ps
apart, more than the 40 ps window, and 36 ps of that is `outd`'s duty error (high time 36 ps longer
than low time), so no common offset of the flops brings both inside. One design was run at the
four corners; a further change of the detector cannot close this, since the duty error alone
leaves 4 ps for both flops' offsets. The fix belongs to the strobe path's rise-fall balance at
ff_hot, before `outd`. The loop sums both votes and rests between the flips, at 499.2 ps
(−0.8 ps) at ff_hot, 494.8 / 492.7 / 504.7 ps at tt, ss_cold and ss_hot.

`benches/blocks/sdl.sp` checks both flops with the master 0.7 and 1.3 UI after the data section
(codes from its mean step): `mpd_r` reads 0 then 1 and `mpd_f` 1 then 0 at tt (codes 65 and 121)
and ff_hot (codes 119 and 221), `python3 -m outdrift.run_block benches/blocks/sdl.sp --corner
CORNER`, schematic. ss_cold and ss_hot were not run with this deck.

## The decision stage's pull-up was too weak for a late master

With the decision stage's series pull-up at the minimum 0.42 µm, the flops read right near one UI
but not further out. Runs of `benches/blocks/sdl_mpd.sp` at ss_cold, data section at code 0
(`outdrift.mpd.run`, schematic, 6 strobe periods read), gave:

| master lag (ps) | 603 | 654 | 697 | 739 |
|---|---|---|---|---|
| `mpd_r` / `mpd_f`, 0.42 µm pull-up | 1 / 0 | **0** / 0 | **0 / 1** | **0 / 1** |
| `mpd_r` / `mpd_f`, 1.26 µm pull-up | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |

From about 1.3 UI on both flops read early, so a loop that summed them would have driven the master
further out, to 255. `sdl.sp`'s check at 1.3 UI had shown `mpd_f` reading 1 there. Cause: `ma`
must rise through the two series PMOS between D's rise and the next clock edge, 1000 ps less the
lag, and two minimum PMOS at ss_cold took longer than the 300 to 350 ps left at 1.3 to 1.4 UI.

Fix: `PD_P` of 1.26 µm. The same runs then read right from 326 ps (0.65 UI) to 739 ps
(1.48 UI), which covers the 0.5 to 1.5 times the codes per UI that the master loop allows. The
flip points below were bisected again on the final cell.

## Flip points on the final cell

`python3 -m outdrift.mpd --corner CORNER` on the present cells (1.28 µm units, 0.6/1.43 µm coarse
cell, 1.26 µm decision pull-up), schematic, outside CI:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `mpd_r` flip (ps), error | 471.9, −28.1 | 459.2, −40.8 | 469.7, −30.3 | 478.1, −21.9 |
| `mpd_f` flip (ps), error | 501.2, +1.2 | 489.5, −10.5 | 502.9, +2.9 | 507.5, +7.5 |
| `outd` duty error (ps) | 10.4 | 10.7 | 18.4 | 13.6 |
| runs | 11 | 8 | 9 | 10 |

The wider pull-up raised the decision stage's threshold, so both flops now decide 10 to 30 ps
early besides the duty error's split, and `mpd_r` misses ±20 ps at every corner. Neither size of
the pull-up meets both the flip points and the range; a decision stage whose pull-up acts only
while the clock is low and D is high, without raising the threshold that the falling D must cross,
is the next thing to try. Near its flip a flop may decide differently from one strobe period to the
next, so the driver reads a detector output by the level it holds longest over the six periods.
