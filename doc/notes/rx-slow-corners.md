# Receiver delay at the slow corners

On the pad waveform (deck `benches/blocks/rx.sp`, 66 edges of 136 PRBS7 bits, schematic) the
receiver takes 351 to 356 ps at ss_cold and 349 to 356 ps at ss_hot from the pad's vref crossing to
the output's VDD/2 crossing, over the 300 ps target. The first receiver was no faster on this deck
(306 / 365 ps at ss_cold, 350 / 366 ps at ss_hot). On the first receiver's clean-edge stimulus
(100 ps edges, vref at VDDQ/4) the present one takes 320 to 334 ps at the slow corners, against
228 to 264 ps for the first receiver.

Cause: the delay counts from the vref crossing of an edge whose overdrive grows slowly (about
1 mV/ps at the crossing, 250 ps from 50% to 80% of the swing). The receiver has six stages, each
50 to 65 ps at ss_hot: preamplifier, second pair, converter, self-biased inverter and two output
inverters. The preamplifier is there for matching (see the design note "Receiver pair
mismatch"), and the middle output inverter for the eye: without it the self-biased inverter drives
the output stage directly, which saves about 37 ps but lets its pattern-dependent swing reach the
output, and the eye at the slow corners fell to 0.79 UI. The supply current at tt is at its
3 mW share, so more bias current is not free.

Fix, not made yet: a bias that holds the tail currents at the slow corners (the reference,
(VDD − VSG) over poly, gives the preamplifier 350 uA at ss_cold against 520 uA at tt), or a
second stage that converts the preamplifier's voltage to the converter's currents without its own
pole.
