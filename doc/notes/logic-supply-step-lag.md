# Master lag on the ss_cold supply step

`supply_step_ss_cold` runs the 5% step with its 100 ns edge inside one 160-word burst on the
ss_cold figures, with the detectors 7 ns behind the lines. N moves from 47.1 to 53.8 codes in
6.25 words. The master leaves its zone by one code at most, but the edge offset, which follows
half of a master that is still catching up and moves one unit a counted word, is 20.5 ps off half
a UI on the way up and 29.4 ps on the way down for two to three words, against 10 ps in the
budget. No word is in error and the data code stays within 1.5 codes of a straight move.

The master needs three settled votes (15 cycles, about 4 words) before it may put a second step
in flight. A loop model with an ideal detector gives 2 codes of lag on a 7-code move in 25
cycles for every rule that keeps the master quiet at rest (see logic-master-latency.md). Left
open: a feed-forward of the edge offset from the master's own steps, or a budget line for the
step's first words.
