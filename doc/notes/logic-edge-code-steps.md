# Edge code steps

The first cut stepped the edge code one unit a clk250 cycle towards (data + master) / 2 and
registered its thermometer lines on clk250. The logic bench's case `code_step_one_line`, run on
the bench's link double with the DQ-to-DQS skew moved 0.5 ps a word for 600 words each way, saw
the edge lines switch two at once in some words, against one unit a word for the data and edge
codes.

Cause: the master steps up to one unit a clk250 cycle, so in a word where the data code and the
master both moved, half their sum moved by more than one unit.

Fix: the edge code steps one unit a word, on the word tick, and its lines are registered on the
word clock again, as the port table has it. The edge code follows a target that moves about one
unit a word at most (the data code one a word, the master about 1.1 a word on the supply step at
ss_cold), so it lags by under a unit. The same case then passed with 444 edge steps and none over
one line a word.
