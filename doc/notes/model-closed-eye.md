# Model bench: a shut eye stopped the bench

With the planted phase generator fault (the data copy's drivers at 0.42/0.84 um), the DQ path
deck at ss_cold gave 22 crossings at the receiver output and only 20 at dq - dqb: the single
high bit after the lead's fourteen zeros never brought dq above dqb (0.68 V against 0.77 V at
their closest). The deck paired the two lists by rank, found them unequal and raised, so the
model bench exited with an error at ss_cold and ss_hot and signoff saw no row go from pass to
fail. The same shut eye then made the sampler decision fit ambiguous (2 to 7 of 61 decisions fit
no sampling point, since the weak drivers cannot hold dq against the samplers' kickback), and
the logic's training on such figures ended in `cal_fail`, which also stopped the bench.

Fix:

- Each receiver crossing is matched with the dq - dqb crossing of the same direction nearest to
  the path's delay (the delay that matches the most edges, within 0.75 UI), so a transition that
  never crosses is left without a partner instead of shifting every later pair. Spurious extra
  crossings are laid on the last edge that crossed before them.
- The figures carry, for each class of the path table (direction and run length before the edge),
  the share of edges that were lost (`path_lost_rise`, `path_lost_fall`). In the model every edge
  of a class with a lost edge is lost: its crossing never comes, the samplers keep reading the
  bit before it (errors are counted), and every decision between the two crossings around it has
  no margin. The samplers' eye is then 0 and the bathtub gives no margin.
- When the deck lost a transition, the samplers' decision point is the middle of the longest span
  of offsets with the fewest misfits; with every transition there, a fit that leaves over 5% of
  the decisions unexplained still stops the bench.
- Training that the logic ends in `cal_fail` (or untrained) is the logic's own verdict that no eye
  was found: the bench prints drift_margin 0, the margin to 1e-12 as 0, all 256 bits of the burst
  after idle as errors, and `training_failed = 1`. A training run that breaks stays an error.

A simulation that fails (an ngspice error, a missing or unreadable table, a figure that a deck
did not print) still stops the bench.

## The same fault on the one-section DQ line

With the DQ path deck on the `sdl_dq` cell, `.ci/run` on a fresh clone of 378835c planted the
fault at every corner and the model bench stopped at two of them, so the fault was not caught.
At tt every transition still crossed, but the best-fitting decision offsets formed no single span
("the sampler decisions do not fix one sampling point"); at ss_cold the fit placed the data
samplers' decision 207.5 ps after their clock edge, outside the ±200 ps that the figures check
allowed, although the fit searches ±250 ps. Both are measurements of a much distorted eye.

Fix: best-fitting offsets that form no single span give the middle of the longest span, as for a
shut eye (a fit that leaves over 5% of the decisions unexplained, such as inverted samplers,
still stops the bench), and the decision points are checked against the fit's own ±UI/2.
