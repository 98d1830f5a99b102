# Receiver delay and eye at the slow corners

On the pad waveform (deck `benches/blocks/rx.sp`, 66 edges of 136 PRBS7 bits, schematic) the
symmetric receiver takes 341 to 345 ps at ss_cold and 332 to 341 ps at ss_hot from the pad's vref
crossing, over the 300 ps target; its output eye at ss_cold is 0.794 UI against 0.82 UI, and the
−3 dB frequency from the pad to the self-biased inverters is 1.14 GHz at ss_cold against 1.4 GHz.
The first receiver was no faster on this deck (306 / 365 ps at ss_cold, 350 / 366 ps at ss_hot).

Cause: the delay counts from the vref crossing of an edge whose overdrive grows slowly (about
1 mV/ps at the crossing, 250 ps from 50% to 80% of the swing), and the bias, (VDD − VSG) over a
poly resistor with res high, gives the tail two thirds of its tt current at ss_cold (233 against
350 uA). The eye loss at ss_cold is the data-dependent delay (80 ps spread of delays over the
pattern) that the slow stages draw from the pad's ISI. Four inverting stages after the converter
cost about 250 ps at the slow corners.

Fix, not made yet: a bias that holds the tail current at the slow corners (a beta multiplier or a
reference that does not lose VDD − VSG at ss_cold) within the 3 mW per receiver that tt allows,
and fewer stages after the converter once its single-ended edges are balanced without the middle
inverter.
