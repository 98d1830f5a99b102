# Receiver delay at the slow corners

On the pad waveform (deck `benches/blocks/rx.sp`, 66 edges of 136 PRBS7 bits, schematic) the
receiver with six stages (preamplifier, second pair, converter, self-biased inverter and two output
inverters) took 351 to 356 ps at ss_cold and 349 to 356 ps at ss_hot from the pad's vref crossing
to the output's VDD/2 crossing, over the 300 ps target. The first receiver was no faster on this
deck (306 / 365 ps at ss_cold, 350 / 366 ps at ss_hot).

Cause: the delay counts from the vref crossing of an edge whose overdrive grows slowly (about
1 mV/ps at the crossing, 250 ps from 50% to 80% of the swing), and each of the six stages took 50
to 65 ps at ss_hot. The preamplifier is there for matching (design note "Receiver pair
mismatch"). The supply current at tt was at its 3 mW share, so more bias current was not free.

Attempts, each on the same deck:

1. A bias that holds the tail currents at the slow corners. With the reference resistor shortened
   so that the tails carry their tt currents at ss_hot, the delay fell by 8 ps there (355.8 / 348.7
   to 347.3 / 343.3 ps) and by 10 ps at ss_cold: the stages' delays are set by their nodes more
   than by their currents. Not pursued.
2. A second stage without its own pole: the second pair split in halves, one half sourcing straight
   into the converter node, the other into a diode whose copy sinks from the opposite node, with no
   separate converter branch. With the self-biased inverters of attempt 3 it took 280 / 275 ps at
   ss_hot and drew 0.7 to 1.1 mW less at tt than the same stages with the converter branch, but
   in each of about twenty variants its rise-fall difference at ss_cold sat at least 20 ps above
   the mean of tt, ss_hot, ff_hot and ff, 105 °C, 1.71 V (+20.6 ps against −8.7 to +5.9 ps in the
   best). At ss_cold the converter node rested 0.38 V above its inverter's threshold on one side
   and 0.29 V below it on the other, so it left one rest level later than the other; bleed
   currents into the diodes, clamps across the feedback resistor and a smaller feedback resistor
   did not bring ss_cold in line. Dropped.
3. The middle output inverter removed. It had kept the self-biased stage's pattern-dependent swing
   off the output; with the second stage's memory gone (design note "Receiver eye at the slow
   corners: memory in the second stage") and keepers on the self-biased outputs (design note
   "Receiver rise-fall difference across corners") the eye holds without it, and one stage of about
   40 ps goes. Larger self-biased inverters (2.5 / 6.6 µm) and a 6 kΩ feedback resistor take
   about 13 ps more; the reference resistor, lengthened from 83 to 90 µm, and a smaller second-pair
   tail (24 µm) bring the supply back to 3 mW at tt.

Fix: attempt 3. The receiver of 77b8637 took 289.7 / 281.7 ps at ss_cold and 291.4 / 292.1 ps at
ss_hot (rise / fall, deck `rx.sp`, schematic), 2.97 mW at tt. The margin to 300 ps at ss_hot was
8 ps. Per stage at ss_hot (differential crossings, same run): preamplifier 61 ps, second pair
56 ps, converter 16 ps, self-biased inverters with keepers 95 ps, output inverter 65 ps; the
keepers make the self-biased stage the slowest.

The receiver was changed again for its matching at the slow corners (design note "Receiver pair
mismatch at the slow corners", `doc/notes/rx-mismatch-slow-corners.md`), which gives its present
figures.
