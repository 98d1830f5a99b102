# Phase generator and deserialiser timing

Taking the quarter-rate phases from the latch node that rises through its keeper gave 436 ps from
ckd to ckd0. Taking them from the node that the NMOS stack pulls low, through a NOR with the enable,
gave 314 ps.

A 0.84/1.68 um pass gate in the clock splitter made ckb rise 10 ps early, a 5.6 ps quadrature
error. At 0.6/1.2 um the error is under 3 ps at tt.

In the matched DQ path, the latch held transparent had a slow keeper-driven fall, which put the
dq/dqb crossing 66 ps off. Pull-ups driven from the splitter fixed it.

The first step-1 latches of the deserialiser were open during the high phase of ckd2 and cke1 and
closed on the slow falling edges, which left 233 ps of hold. They are now open while ckd0 or cke3 is
low, so they close on rising edges, and the hold is 337 ps or more at tt.
