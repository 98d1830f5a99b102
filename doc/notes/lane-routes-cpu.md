# Lane CPU with the routes and the section enables

The lane bench now loads every route between blocks from `benches/lib/routes.spice`, and the DQ
delay line runs its data section only. This note gives where a lane corner's CPU goes at tt and what
each lever of the CPU budget gives. The budget is 17 CPU minutes a corner in CI, 3 for the block
figures and 14 for the transient.

All runs below shared this 8-core machine with three to six other ngspice runs, so every CPU second
here is 1.4 to 1.6 times what CI measured for the same deck (the sdl block deck took 505 to 548 s
here against 322 to 341 s in CI). Only runs made side by side are compared, and ngspice's time points
and Newton iterations, which the load does not change, are given beside them.

## Where the time goes

Run r1 is `python -m outdrift.lane --corner tt` on the schematic with routes in, the cell before the
enables, PRBS7 burst of 128 bits, 183 UIs simulated.

| Part | CPU s | Share |
|---|---|---|
| block decks (sdl deck 505, back-end deck 62) | 567 | |
| lane transient | 1826 | |
| of it, device load (`lane_load_s`) | 1304 | 71% |
| of it, matrix factor and solve (`lane_matrix_s`) | 308 | 17% |
| of it, truncation error | 74 | 4% |
| lane, whole ngspice run (`lane_cpu_s`) | 1904 | 10.4 s a UI |

The transient took 8983 time points, 98 a nanosecond, of which 1436 were rejected, and 39750 Newton
iterations, 4.4 a point. The edges set the step, not the 20 ps ceiling. ngspice prints 193 s of
subcircuit expansion and 172 s of netlist parsing (`lane_setup_s`), but the run's CPU exceeds its
transient by only 12 to 78 s, so those two timers do not add to the CPU.

## Levers

Section enables, lane. Run E1 is r1 with the cell of the first `sdl ports` commit, its DQ instance
running the data section only (same burst, same codes 88 / 135 / 183). The transient took 8973 time
points and 39593 iterations against 8983 and 39750, and 1841 CPU s against 1826, the same within the
machine's spread. Energy fell from 20.66 to 18.51 pJ/bit. ngspice's BSIM4 bypass applies only after
the first Newton iteration of each time point, and a bypassed device still loads its matrix entries,
so a chain at rest still costs most of its load.

Section enables, sdl deck. With the master at rest the deck took 15260 iterations and 283 s against
15257 and 272 s with it running, again no gain.

sdl deck schedule. The deck drove one pulse a tap with 8 ns between all edges and was bound by the
step ceiling in its quiet spells, 7777 points for 152 ns. It now drives 1 ns pulses every 6 ns,
changes the tap select 4 ns after each fall, and pairs output with input edges by their order,
failing when the counts or directions differ. At tt on the cell before the enables, 1 ns pulses
every 7 ns gave the step within 0.01%, the code-0 delay within 0.4 ps and every tap within 0.6 ps of
the old deck, in 3609 points and 272 s against 7759 and 540 s. At ss_hot on the merged cell, 6 ns
against 7 ns gave the step within 0.01% and the taps within 0.7 ps, in 3059 points and 12884
iterations against 3609 and 14827.

Back-end deck. It costs 59 to 70 s here (17 to 24 s in CI), 4512 points set by the samplers' edges.
Shortening its quiet start would save a few percent, and fewer drift steps would coarsen the
decision lag, so it stays.

Burst. The first clock edge moved from 2 ns to 0.5 ns and the drain after the last strobe byte from
5.5 to 4.5 ns. At tt rclk's last fall came 3.2 ns before the old stop (the ss_hot lane needed 3.5 ns
of the drain). Run E2 is E1 with this burst. It simulated 178 UIs against 183, took 8810 points and
39083 iterations against 8973 and 39593, 1829 s of transient against 1841. The UIs cut are quiet
ones. The idle byte carries the transmitter's stray power-up byte, and the 16-edge postamble is what
deser needs to hand out the last bits, so both stay.

Tolerances and step ceiling. Run T1 reran r1's deck with `vntol=1e-5 abstol=1e-11` (ten times the
defaults). It took 8980 points and 38919 iterations against 8983 and 39750, 1780 s of transient
against 1826, and moved crossings by up to 2.15 ps on dq, 1.5 ps on the strobe and master outputs
and 0.5 ps on the deser outputs (`python -m outdrift.wavecompare` on the two runs' tables, every
crossing of 20 saved nodes). Such a small change already moves the time-step sequence and with it
every crossing by more than 0.1 ps, so no tolerance or ceiling change passes that test. The ceiling
does not bind the lane, and in the sdl deck a 50 ps ceiling moved the delays by tens of ps
(`lane-step-ceiling.md`). Neither was changed.

## Result

Final runs are `python -m outdrift.lane --corner CORNER` at commit 5627aaa (the merged cell with
enables, the reach sizes and the two-flop detector; the later merges change only comments of
`cells/sdl.spice`), schematic, 128 PRBS7 bits compared at each corner, all four corners at once with
other runs beside them.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bit errors, bits sent / delivered / compared | 0, 128 / 128 / 128 | 0, 128 / 128 / 128 | 0, 128 / 128 / 128 | 0, 128 / 128 / 128 |
| UIs simulated | 178 | 180 | 180 | 177 |
| block decks, CPU s (sdl deck) | 285 (228) | 294 (231) | 311 (245) | 282 (225) |
| lane run, CPU s (transient) | 1930 (1768) | 1741 (1569) | 1718 (1557) | 1879 (1711) |
| time points, rejected, iterations | 8849, 1430, 39488 | 7845, 951, 35296 | 8099, 1081, 34332 | 8698, 1380, 39049 |

The rclk's last fall came 1.9 ns before the stop at both slow corners. The block decks took 282 to
311 CPU s here, about 180 to 200 s at CI's rate, against 567 s in r1. The lane runs took 1718 to
1930 CPU s here, about 1100 to 1300 s at CI's rate, as before.

The block figures come to about their 3 minutes at CI's rate. The transient does not meet its 14,
since no lever under the 0.1 ps rule touches the device load, which goes with the transistors' count
times the iterations. Fewer kit MOSFET instances would help in the lane (the two sdl instances hold
about two thirds of them), or a lane cut into the DQ path deck and a strobe deck, each checked
against the whole lane at one corner.
