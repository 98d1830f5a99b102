# Model loop: the master and edge steps differed from the logic's

The model's loop arithmetic (`model/loop.py`, `model/cases.py`) was written while the logic was
being built. The logic then gained a hold of MASTER_HOLD_CYCLES (2) clk250 cycles after each
master step, a clamp that acts on every cycle, and an edge code that moves one unit a word. The
model still stepped the master on every counted cycle (4 units a word) and the edge code a unit a
cycle, so its drift cases followed supply steps faster than the logic can.

Fix: the model's slice holds the master after a step, clamps on every cycle and moves the edge
code once a word; `MASTER_HOLD_CYCLES` is read from `rtl/dqslice_params.svh` with the other gains,
and `tests/test_model_cases.py` checks two units a word on early votes and the clamp on a word
without transitions. On `signoff sim ... model` (commit 3d2bfe1) drift_margin stayed met at every
corner (0.293 UI at ss_cold, unchanged), while the edge-offset error on the ss_cold step down grew
from 17.5 to 26.8 ps and tt's drift_margin fell from 0.359 to 0.346 UI.
