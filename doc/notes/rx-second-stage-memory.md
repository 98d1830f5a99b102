# Receiver eye at the slow corners: memory in the second stage

Deck `benches/blocks/rx.sp` (66 edges of 136 PRBS7 bits on the lane's pad waveform), schematic.
The receiver with a weak cross-coupled pair on the second stage's diode loads gave an output eye of
0.824 UI at ss_hot and 0.851 UI at ss_cold on this deck, and 0.789 UI at ss_hot in the whole lane,
against the 0.82 UI that the architecture asks of both slow corners.

Cause: the pad's eye on the same run is 0.927 UI (ss_hot), so the receiver added about 50 ps of
spread. Timing each pad edge through the chain (differential crossings of a2 − a1, d2 − d1,
xn − xp and yp − yn, ss_hot) put the spread in two stages: 23 ps from the preamplifier outputs to
the second stage's loads, and 15 to 22 ps from there to the converter nodes; the inverters after
them added about 1 ps each. The cross-coupled pair made the loads regenerative: during a run of
equal bits the side that carried no current was pulled down by its cross device, to 0.17 V at
ss_hot against about 0.85 V at balance, and the next edge first had to lift it back, later the
longer the run. Giving the tails the bias current they have at tt (reference resistor shortened for
that run) moved the eye only from 0.824 to 0.831 UI at ss_hot, so the bias was not the lever.

Fix: plain diode loads. Without the cross pair, and nothing else changed, the same deck gave
0.877 UI at both ss_hot and ss_cold, the two stages' spread fell to 3 to 5 ps each, and the delay
fell by 30 ps. The gain lost is about 2.5 dB (32.2 dB at ss_hot, 27.7 dB at ss_cold, against 20).
The cross pair had also been holding the rise-fall difference at the fast corners: without it
ff_hot gave −35 ps and ff, 105 °C, 1.71 V gave −68 ps, which the design note "Receiver rise-fall
difference across corners" takes up.

The receiver of 77b8637 gave 0.863 UI at ss_cold and 0.866 UI at ss_hot on this
deck.

The receiver was changed again for its matching at the slow corners (design note "Receiver pair
mismatch at the slow corners", `doc/notes/rx-mismatch-slow-corners.md`), which gives its present
figures.
