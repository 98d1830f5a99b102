# Delay per code in the lane bench

The lane bench places the strobe codes by dividing a measured timing error by the delay per fine
code. Two ways of measuring that step failed.

Taking the first output edge after a quiet start read 3.8 ps per code at tt, where the block deck
reads 4.75 ps. The off units' bottom plates float and settle only during the first cycles, so the
first edge is not a settled one.

Pairing the k-th input and output transitions of a 1 GHz clock then read 4.0 ps at ss_hot and
4.3 ps at ss_cold, about half the block deck's figure. At the slow corners the first output pulses
are lost while the plates settle, so the pairing slipped by a whole period. With the step halved,
the code shift doubled and the slow-corner lanes sampled about 130 ps off centre, which gave 2 and
4 errors there.

Fix: the bench drives one sdl with pulses whose edges are 6 ns apart, longer than the longest delay
at any corner, skips the first pulse, and pairs each input edge with the first output edge of the
same direction after it. It fails if an output edge comes after the next input edge. The step is
then 4.73 ps at tt and 7.96 ps at ss_hot, within 1% of the block deck.
