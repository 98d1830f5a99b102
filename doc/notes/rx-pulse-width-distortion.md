# Receiver pulse-width distortion on the pad waveform

On the lane's own pad waveform (driver, DQ line, pads and termination, PRBS7, vref at the measured
mid-swing), the first receiver stretched or shortened ones by far more than its clean-edge deck
showed. Deck `benches/blocks/rx.sp` (66 edges of 136 PRBS7 bits), schematic, rise minus fall delay
from the pad's vref crossing to the output's VDD/2 crossing:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| rise − fall (ps), first receiver | −9.7 | −58.9 | −15.6 | +38.3 |
| output eye width (UI), first receiver | 0.838 | 0.690 | 0.797 | 0.784 |
| rise − fall (ps), symmetric receiver | +3.9 | +4.5 | −9.3 | −0.6 |
| output eye width (UI), symmetric receiver | 0.875 | 0.794 | 0.840 | 0.899 |

Cause: each of the two mirror converters had a single-ended output whose level at balance is the
mirror's gate-source voltage, about 0.5 V, while the inverter after it switches near VDD/2. With
about 20 dB of gain, that gap is an input offset of tens of millivolts, and its sign and size follow
the corner. Clean 100 ps edges cross such an offset in a few picoseconds; the pad's edges, whose
last half takes about 250 ps through the lossy line, take 30 to 60 ps. The weak cross-coupled
inverters could not average it away.

Fix: one PMOS pair takes the pad and vref. A symmetric converter gives each output node a copy of
one side's current down and the other side's current up, so the two currents are equal exactly at
the pad crossing. A self-biased inverter (a poly feedback resistor from its output to its input)
holds each converter node at that inverter's own threshold, so the current balance, not a voltage
gap, flips it at every corner. Two following inverters at about equal fan-out cancel each other's
P/N skew, which moves opposite ways at ss_cold and ff_hot.

What was left on the way: the converter's pull-up goes through one more mirror than its pull-down,
and the pad drives only one side of the pair, so each single-ended node rises and falls a little
differently (−27 ps at ss_hot before the last sizing). A narrower NMOS in the first of the two
output inverters balances it to within 10 ps at all four corners.
