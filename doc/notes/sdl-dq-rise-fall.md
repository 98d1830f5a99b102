# The DQ line's rise-fall difference at its fixed code

The row `dq_rise_fall` (signoff/sdl.toml, bench `dq_line`) holds the extracted DQ line at code 64
on tap 0 to the duty table's 10 ps. Its first runs (stock build, Magic's extraction, 5 edges a
direction) gave 7.27 ps at tt, 50.87 ps at ss_cold, 14.34 ps at ss_hot and 10.52 ps at ff_hot,
rising edges slower than falling ones at every corner.

The delays are taken from the line's own input node to its output, so the bench's driving
inverter is not in the figure. The strobe line's data section at code 0 over its taps gave 11.2,
13.5 and -13.1 ps at tt, ss_cold and ss_hot (`duty_budget`), so ss_cold's 50.9 ps at code 64 is
far beyond what the strobe line showed at code 0. The cause has not been traced yet: the next
runs are the same deck at codes 0 and 128 and on the schematic, to separate the code's switched
loads from the extraction's wiring. No fix is made yet, and the row stays in `signoff/pending`.
