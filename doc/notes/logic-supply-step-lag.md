# Edge offset on the ss_cold supply step

`supply_step_ss_cold` runs the 5% step with its 100 ns edge inside one 160-word burst on the
ss_cold figures, with the detectors 7 ns behind the lines. N moves from 47.1 to 53.8 codes in
6.25 words. With a five-cycle path the master fell up to 2 codes outside its zone and the edge
offset was 20.5 ps (up) and 36.5 ps (down) off half a UI for two to three words. With the
thermometer register on the next code (four cycles) the master stays inside its zone going up and
within one code going down, and no word is in error, but the edge offset still peaks at 20.5 and
35.1 ps against 10 ps in the budget.

The offset follows half of master minus data one unit a counted word, and the edge code may move
one line a word. At rest it already dithers by half a code (5 ps) with the master's toggle between
its last early and first late codes. On the step the goal falls three codes in two words while the
offset moves one, and the master's own lag of a code adds half a code. A loop model with an ideal
detector gives 2 codes of master lag on a 7-code move in 25 cycles for every rule that keeps the
master quiet at rest (see logic-master-latency.md). Left open: a budget line that counts the edge
code's one unit a word, or a feed-forward of the offset from the master's own steps.
