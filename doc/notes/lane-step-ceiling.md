# Step ceiling of the lane and block transients

Raising the transient's largest time step looked like a cheap saving. It is not, in either deck.

The lane at tt (176 UI, codes 90/38, 20 ps ceiling) takes 8950 time points, about 100 a
nanosecond, twice what the ceiling forces: the edges everywhere in the lane set the step. With a
40 ps ceiling it took 8954 time points and 624 s of transient CPU against 632 s, the same bits, and
crossings moved by up to 11 ps at the samplers' input and 25 ps on the data clocks.

The sdl deck (114 ns of slow pulses) is bound by the ceiling in its quiet spells. A 50 ps ceiling
cut its transient from 54 to 16 CPU s but moved the code-0 delay by 36 ps and the tap-7 delay by
48 ps. At 20 ps the tap delays stay within 3 ps and the step within 0.6% of a 10 ps run.

Both decks keep the 20 ps ceiling. The lane's absolute edge times carry several ps of time-step
error at that setting; the code placement uses only differences of delays measured the same way.
