# The sweep read every rising delay one code late and left out the edge selector's gaps

## Cause

The pilot of `sdl_sweep.sp` followed the data tap path node by node and took each crossing as the
first after the previous node's. The tap buffer `tb0` and the second inverter of the first coarse
cell both hang on the cell's inner node `c0`, and `tb0` switches first. Its crossing taken after
`t0` was therefore the next input edge's, half a period later, and every node after it followed
that edge. The lead from the input to the fine input node read 899 ps at tt and 816 ps at ff_hot
in CI, where the node switches about 400 ps after the input. Each line then turned on about 160
ps after its own code's rising edge had passed its node. The rising edge of code c saw units 1 to
c − 1 and the falling edge units 1 to c, so every rising delay was read one code late, the rising
steps of units 1 and 255 were never measured, and rise minus fall was off by about one step. CI
read the first step as −0.07 to 0.23 ps where the block deck gives several ps.

The largest step took its coarse gaps from the data selector only, with the master at code 255
standing in for the data section at full code. The edge section was measured at each tap only at
code 0, so the edge selector's gap from one tap's full code to the next tap's code 0 was never
formed, on either edge.

## Fix

- Each section's schedule comes from its own first fine node `n0`. The NAND2 at the fine input
  inverts, so `n0` falls on a rising input edge and its first fall after that edge belongs to
  it for any lead under one period. The delay per stage comes from the same section's nodes `n1`
  to `n64`, at code 0 and with every line on. The edge section has its own schedule.
- The deck stops with an error when a line would switch less than 100 ps after its node's
  crossing of the falling edge before or less than 100 ps before its crossing of the rising edge,
  at any node, at code 0 or with every line on. The rule is written beside the pilot.
- The master section is parked (`en_m` low, its lines held low). It is not swept.
- At every tap both sections are measured at code 0 and at code 255 on both edges. The taps run
  from 0 to 7 at code 255, the lines turn off once in an idle gap (over 1 ns, once tap 7's last
  edge has left the line), and the taps run back from 7 to 0 at code 0. Turning 255 lines on at
  once is avoided.
- The figures are formed in `outdrift/sweep.py`, with tests of known answers in
  `tests/test_sweep.py`. It pairs every output edge with the input edge of the same count and
  sense, prints each selector's gap on each edge, and fails on a first rising step that is not
  positive, a missing or extra edge, or a garbled table. It also reads the pilot waveforms and
  prints each section's schedule and its smallest margin against the fit rule.

## Figures

Runs: `signoff sim signoff/outdriftslice.toml sdl_sweep --corner CORNER` on copies of the
worktree, schematic, every code of the data and edge sections at tap 0 and both ends of the code
at every tap, both edges. tt and ss_cold are the reference lengths as committed. ss_hot and ff_hot
are the cut deck of doc/notes/sdl-sweep-cpu.md, whose codes 0 to 248 read as the reference's and
whose codes 249 to 255 and gaps moved by up to 0.22 and 0.88 ps at ss_cold.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lead to n0, data / edge section (ps) | 395.8 / 398.4 | 520.4 / 523.5 | 532.0 / 534.8 | 326.5 / 329.0 |
| delay per stage, data, code 0 / every line on (ps) | 41.17 / 64.67 | 50.71 / 92.74 | 54.51 / 92.53 | 34.80 / 47.95 |
| smallest margin of a line against the fit rule (ps) | 178.1 | 173.2 | 173.5 | 184.8 |
| first step, code 0 to 1, data rise / fall (ps) | 5.13 / 5.68 | 8.44 / 10.53 | 7.61 / 9.41 | 4.48 / 2.61 |
| first step, code 0 to 1, edge rise / fall (ps) | 5.31 / 5.88 | 8.29 / 10.55 | 7.90 / 9.41 | 3.42 / 2.76 |
| smallest fine step, either section and edge (ps) | 4.37 | 8.29 | 7.15 | 2.09 |
| smallest fine step in CI's run of b081be5 (ps) | 0.23 | −0.07 | −0.01 | −0.07 |
| largest fine step (ps) | 7.17 | 11.88 | 11.71 | 4.48 |
| largest coarse gap, both selectors and edges (ps) | −1348 | −2495 | −2233 | −708 |
| step_max_ps | 7.17 | 11.88 | 11.71 | 4.48 |
| step_max_ps in CI's run of b081be5 | 7.00 | 11.92 | 11.70 | 4.31 |
| range_ps | 2639 | 4140 | 3910 | 1781 |

The fine span covers 6 to 9 coarse steps at every corner, so every coarse gap is an overlap and
the largest step is a fine one.
