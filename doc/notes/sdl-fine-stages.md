# Fine stages of the strobe delay line: 64 stages of at most four units

With 32 stages, a node carried up to 8 units. At the slow corners with most units on, a node did
not settle within the 500 ps half period, so each edge started from where the previous one had
left the node. Three misses came from that one cause:

- the first pulse after a quiet spell shrank at every stage and died in the master section at
  full code at ss_hot, so `sdl_sweep` gave no value there (sdl-sweep-ss-hot.md);
- the chain amplified the duty error at its input, and its own rise-fall difference grew with the
  code: 23.2 ps at ss_cold on `sdl.sp`;
- the first edge after a quiet spell depended on how far the node had settled.

A deck of one fine section alone (input driven by a selector-sized inverter, 1 GHz, 10 periods,
6 ns without strobe, 4 periods; 5 ps time step ceiling) showed it at code 255 at ss_hot: the
first rising edge after the gap came 60 ps later than a settled one and the first pulse came out
72 ps narrower, while at code 0 both were within 0.1 ps.

## Fix

64 stages, so a node carries at most 4 units, with the pull-up at 5.0 um against 1.5 um (3.3
times) and a 1.22 um unit, so that the span at ff_hot stays about 750 ps and the step at
ss_cold about 10 ps. In the same one-section deck at code 255 the late first edge fell to 3.8 ps
at ss_hot and 1.1 ps at ss_cold. Pull-ups of 3.0, 4.0 and 6.3 um were tried on that deck: 3.0 um
gave +26 ps of rise-fall at ss_cold, 4.0 um spread it over 13 ps between corners and codes,
6.3 um over 10 ps with the least memory but more power; 5.0 um spread it over 10 ps.

Together with it, the tap path (coarse cells, tap buffers, selector pass gates and the fine
input buffer) was resized for its own rise-fall balance: each tap buffer reads the inner node of
its coarse cell and an equal dummy reads the outer node, so both inverters of a cell drive the
same gate load and no MIM stand-in is left in the chain.

The cost: the code-0 delay grows by about 1.5 ns at the slow corners (both instances alike, so it
cancels between DQ and DQS), the three sections draw 18.3 mW at code 128 at tt instead of 15.1,
and each fine section has 64 more MOSFETs. In CI's run of commit b744661 the lane's energy at tt
was 20.39 pJ/bit (17.90 with 32 stages, 30 the limit). The lane's sdl deck needs 8 ns between its input
edges instead of 6, since the edge section's full-code delay reaches 6.6 ns at ss_hot.

## Figures, `sdl.sp` at tap 0, schematic, codes 0, 1, 2, 127, 128, 129, 254, 255

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fine span (ps) | 1366 | 2472 | 2233 | 750 |
| largest step of the codes run (ps) | 5.8 | 10.1 | 10.2 | 3.2 |
| rise − fall, largest (ps) | 1.3 | 5.2 | 5.4 | 0.8 |
| slowest fine-stage edge, 20 to 80% (ps) | 59 | 77 | 92 | 49 |
| three sections at code 128 (mW) | 18.3 | 17.3 | 18.1 | 20.0 |

Before (32 stages, CI-era cells): rise − fall 3.1 / 23.2 / 9.5 / 7.1 ps, span 1376 / 2418 /
2243 / 783 ps.

At the six crossed corners of `outdrift/corners.py` the same deck gives a largest rise − fall of
5.9, 1.9, 3.4, 1.2, 1.1 and 7.4 ps (ss −40 °C 1.89 V RC high, ff 105 °C 1.71 V RC low, ss −40 °C
1.71 V RC low, ff 105 °C 1.89 V RC high, sf −40 °C, fs −40 °C), where the 32-stage line gave up to
24.5 ps.

## The quiet-spell deck's own error

`sdl_quiet.sp` ran with a 5 ns time step ceiling, so that its 100 µs spell passes in few steps,
and left the edges to the truncation error control. Cut to its first two groups (12 periods,
20 ns without strobe, 12 periods) and rerun at ss_cold on the 32-stage cells, the first edge
after 20 ns differed from a settled one by −1.1 ps (rise) and +0.4 ps (fall) on the data
section with a 5 ps ceiling throughout, where the full deck had printed +10.1 and −5.1 ps; with
`trtol=1` instead the error was still up to 3 ps. Most of the 10 to 13 ps that the deck reported
was therefore its own time step, not the circuit. The deck now holds the step at 5 ps while its
edges pass, with sources that only set breakpoints.
