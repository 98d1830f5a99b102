# Reach window of the strobe delay line against its coarse step

With N codes per UI (500 ps over the data section's mean fine step) and 14 codes of drift room on
each side, the data code must lie between 14 and 255 − N − 14, so that the master, N codes above
it, stays within 255. That window of 255 − N − 28 codes must be at least a third wider than one
coarse step in codes at every corner, or some start phases find no tap where the data code fits.

With 1.22 µm units and a 0.42/1.0 µm coarse cell, `sdl.sp` at ff_hot gave a mean step of 2.94 ps,
so N = 170 and a window of 57 codes, against a largest coarse step of 172 ps or 59 codes, a ratio
of 0.97. The fine step spreads about 3.3 times from ff_hot to ss_cold and the coarse step only
1.7 times, so ff_hot binds and the slow corners hold four to six times the window they need.

## Fix

Both levers, each by a little, with 8 taps kept so that the selectors and their select lines stay
as they are.

- units of 1.28 µm instead of 1.22 µm: the mean step at ff_hot grows 13% to 3.32 ps, so N falls
  to 151 and the window grows to 76 codes. The kit's unit is mostly area at cap low and carries
  much more perimeter at cap high, so the step at ss_cold grows less, 9.6%.
- a coarse cell of 0.6/1.43 µm instead of 0.42/1.0 µm, the same P/N ratio, so each cell's two
  equal inverters stay alike. The coarse step at ff_hot falls from 172 to 134 ps. Most of a
  cell's load is the tap buffer and its dummy, so the wider cell gains more than its own load
  costs.

The 16 taps of half a cell that the architecture also allows would change the selectors' select widths
everywhere and were not needed.

## Figures, `sdl.sp`, schematic, tap 0 for the codes, code 0 for the taps

Codes 0, 1, 2, 127, 128, 129, 254 and 255 at tap 0, then the data section at code 0 through
taps 1 to 7; the fourth rising and fifth falling input edges of each run. Before: the sizes above
on the same deck (`python3 -m outdrift.run_block benches/blocks/sdl.sp --corner CORNER`) at ff_hot
and ss_cold; at tt and ss_hot, where that deck was not rerun on the old sizes, the fine figures are
the datasheet's from the same deck and the coarse step is the mean of CI's `sdl_sweep` run of
b744661 (tap 7 minus tap 0, over 7), not its largest.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ss_hot before | ss_hot after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|---|
| mean fine step (ps) | 5.36 | 5.94 | 9.69 | 10.62 | 8.76 | 9.60 | 2.94 | 3.32 |
| codes per UI, N | 93.3 | 84.2 | 51.6 | 47.1 | 57.1 | 52.1 | 170.1 | 150.8 |
| window, 255 − N − 28 (codes) | 133.7 | 142.8 | 175.4 | 179.9 | 169.9 | 174.9 | 56.9 | 76.2 |
| coarse step, largest (ps) | 209 mean | 166.5 | 287.9 | 212.1 | 283 mean | 214.8 | 172.1 | 134.5 |
| coarse step (codes) | 39.0 mean | 28.0 | 29.7 | 20.0 | 32.3 mean | 22.4 | 58.5 | 40.6 |
| window over coarse step | 3.4 | 5.09 | 5.91 | 9.01 | 5.3 | 7.82 | 0.97 | 1.88 |
| largest fine step of the codes run (ps) | 5.8 | 6.48 | 10.11 | 11.24 | 10.2 | 11.29 | 3.18 | 3.61 |
| rise − fall at tap 0, largest over the codes (ps) | 1.3 | 2.68 | 5.15 | 4.52 | 5.4 | −7.04 | 0.75 | 5.71 |
| rise − fall at code 0, largest over the taps (ps) | | 11.2 | 16.4 | 13.5 | | 13.1 | 5.5 | 7.0 |
| slowest fine-stage edge, 20 to 80%, all units on (ps) | 59 | 62.0 | 77.4 | 81.3 | 92 | 96.6 | 49.2 | 51.3 |
| three sections at code 128 (mW) | 18.3 | 18.82 | 17.31 | 17.82 | 18.1 | 18.61 | 19.97 | 20.40 |
| code-0 delay at tap 0 (ps) | 3092 | 3076 | 3853 | 3826 | 4105 | 4080 | 2598 | 2586 |
| code-0 delay at tap 7 (ps) | 4555 | 4197 | 5815 | 5253 | 6087 | 5537 | 3772 | 3519 |
| master minus data, rise / fall (ps) | | −0.01 / 0.004 | −0.04 / −0.01 | −0.03 / −0.01 | | −0.02 / 0.01 | 0.005 / 0.012 | 0.005 / 0.012 |

At ss_cold the largest step of the codes run grows from 10.1 to 11.2 ps, under the 13 ps aimed at
and the specification's 15. The rise-fall difference at tap 0 moved at every corner, +5 ps at
ff_hot: the unselected taps' edges couple into the selector tree, and a faster cell moves them
against the selected edge. The same coupling makes the difference depend on the tap: at ss_cold
taps 4 and 5 gave 16.4 and 14.0 ps before and 11.0 and 13.5 ps after, and after the change tap
5 gives 11.2 ps at tt and tap 2 −13.1 ps at ss_hot, over the 10 ps of the duty budget. The deck
printed only tap 0 before, so this was not seen, and it is not fixed here.

## Sweep

`signoff sim signoff/outdriftslice.toml sdl_sweep --corner ss_hot` on the new sizes, every code of
all three sections and every tap, schematic: largest step 11.5 ps (10.50 in CI before), range
3907 ps (4216), mean step of the data section 9.58 ps, taps at code 0 from 4080 to 5538 ps (4105
to 6087). The longest delay of the sweep, tap 7 with the master at code 255, fell from about 8.3
to 8.0 ns, and code 255 at tap 0 stays within 6.6 ns of its input edge, so the sweep's timeline
holds as it is. The other corners of the sweep were not run.
