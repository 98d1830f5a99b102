# Detector flop stuck at the slow corners on its extraction

## Failure

The model bench's master detector deck (`mpd_deck` and `measure_mpd` in `model/decks.py`, the
detector cut of the extracted sdl, master edge sliding 2 ps a period) on the first drawn flop
(`sdl_pd` in `layout/detector.py`) read right at tt (`mpd_r` flipping at −12.1 ps, `mpd_f` at
+2.2 ps) but at ss_cold and ss_hot `mpd_r` read 0 and `mpd_f` 1 at every offset from −100 to
+42 ps, and the lane bench stopped.

## Cause

The flop's clock phases carried about 9 fF of wire each: ckl and ckp ran on neighbouring met3
tracks, 0.34 um apart, both over the NMOS band and again over the PMOS band, across the whole
flop (ckl–ckp 2.81 fF), and ma ran beside ckl (1.28 fF). The schematic sets the flip points with
no wire, and the flop is very sensitive to it. On the ss_cold deck of the redrawn flop, removing
the wire of one net at a time moved `mpd_r`'s flip by:

| Wire removed | ckl | ckp | ma | mx, sa, sx, sf, mf, xn, xp | all the flop's |
|---|---|---|---|---|---|
| `mpd_r` flip from +49.7 ps to (ps) | −44.3 | −50.4 | −17.2 | −3.6 | −40.5 |

About 13 ps per fF on either clock phase. Removing db's or ckb's wire alone moves the flips the
other way (both flops stuck again with db's removed): the race is between db and the clock path,
and the master latch's phases set how long the decision node has before the latch closes.

## Fix

`layout/detector.py`: ckp on the NMOS band's top track, ckl on the PMOS band's lowest, 3.7 um
apart with the gate tracks between them and their neighbouring tracks left empty; tsf, the one
gate whose n and p gates take the phases the other way round, reached over two short met4
risers that cross the other phase at right angles; Pde's gate fed from ckp's track, with ckb
reaching Ndb over met1 from Pcd's column; ma and db over the vdd rail, 1.4 um from ckl; mx on the
NMOS band's lowest track. The narrow NMOS sit at the top of the NMOS band (`TopRow`), next to the
gate track, so their gates' poly and drain straps are 2.6 um shorter; the band is as tall as the
decision stage's 3.0 um NMOS.

Wire capacitance (fF, sum of the extraction's wire capacitors, `mpd_r`'s flop; `mpd_f`'s within
0.03):

| Net or pair | ckl | ckp | ma | sa | mx | db | ckb | ckl–ckp | ckl–ma | ckp–sa | ckp–mx |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first drawing | 9.60 | 8.70 | 5.21 | 5.20 | 4.26 | 3.26 | 2.87 | 2.81 | 1.28 | 0.95 | 0.83 |
| redrawn | 5.72 | 5.86 | 4.14 | 3.53 | 3.51 | 2.68 | 2.42 | 1.62 | 0.64 | 0.54 | 0.43 |

Flip points on the detector deck on the redrawn extraction (ps; offset of the master edge from
the `outd` edge that samples it, each flop early below and late above, no mixed zone wider than
2 ps):

| Flop | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| `mpd_r` | −28.4 | +5.9 | +0.3 | −19.7 |
| `mpd_f` | −9.4 | −1.6 | −3.4 | −5.5 |

The flip points still move 34 ps from tt to ss_cold for `mpd_r`; a decision whose flip does not
depend on how fast the decision node moves would take that out, and the schematic still counts
no wire on the clock phases.
