# Receiver pair mismatch at the slow corners

Bench `rx_pair` (`signoff sim signoff/outdriftslice.toml rx_pair --corner CORNER --samples 50`,
schematic receivers, 50 fixed-seed mismatch samples, 5 rising and 5 falling pad edges a sample)
on the receiver of 77b8637 gave 21.38, 28.33, 27.54 and 19.75 ps worst at tt, ss_cold, ss_hot and
ff_hot against the row's 25 ps: 4 samples over at ss_cold and 3 at ss_hot, with a sigma of 13.9 and
14.0 ps on rising edges there against 10.6 at tt. The row had been run at tt alone.

## Cause

A sample's rising and falling mismatches have opposite signs, so the two receivers differ by an
input offset, which the pad's slow crossing of vref turns into time. To see where it comes from,
each device of the DQ receiver got a one-sigma threshold step in series with its gate (the kit's
coefficients: 5.86 mV·um for pfet_01v8, 5.46 for nfet_01v8_lvt, 3.36 for nfet_01v8, 10.9 for
pfet_01v8_lvt, over the square root of W·L), and each poly body a one-sigma change of length, one
at a time on the same deck, and the change of the rising and falling mismatch was read. The sum of
squares, times the square root of two for a pair, gave 12.5 ps at ss_cold and 13.1 ps at ss_hot
on rising edges, against the 13.9 and 14.0 ps of the 50 samples.

- Per receiver at ss_cold, the preamplifier pair (1.89 mV each) gave 3.3 ps a device, the
  low-threshold diode loads of the second pair 2.7 to 2.9 ps, the second pair 2.3 to 2.4 ps, the
  converter's copies and mirrors on the outp side 1.9 to 2.4 ps and on the other side under 1 ps.
  About three quarters of the variance came from behind the preamplifier, whose gain was 3.1.
- One mV at the pair's input gave 1.73 ps at ss_cold and 1.84 ps at ss_hot against 1.42 ps at tt.
  A comparator with no delay would give the pad's own 1.03, 1.15 and 0.93 ps per mV (the pad's
  mean slope at its ten crossings); the receiver's bandwidth lowers the slope it decides on, and
  most at the slow corners.
- The reference, (vdd − vsg) over a 29 kohm poly resistor, gave the tails 68% of their tt current
  at ss_cold and 82% at ss_hot (the preamplifier tail 332 and 397 uA against 485 uA), so every
  stage there was slower and the later stages' offsets weighed more.

## Attempts

Each on the same decks: the sensitivity sum at ss_cold and ss_hot (pair, rising), the block deck
`rx.sp` at the four corners and the six crossed corners of `make crossed` for delay and
rise − fall, and, where it came to that, the 50-sample run.

| Change | Sum, ss_cold / ss_hot (ps) | Cost |
|---|---|---|
| none (77b8637) | 12.5 / 13.1 | 2.97 mW at tt, 292 ps at ss_hot |
| preamplifier pair 96 um | 11.7 / 12.2 | 305 ps at ss_hot |
| with standard diodes and a 75 um reference, pair 128 um against 96 um | 9.1 / 9.8 against 9.3 / 10.1 | 11 to 12 ps more delay at ss |
| second-stage diodes and copies 6/0.45 um | 12.4 / 13.2 | 36 ps more delay |
| converter mirrors 7.8/0.225 um | 12.3 / 13.3 | 12 ps more delay |
| second pair 24/0.225 um | 12.5 / 13.1 | 39 to 40 ps more delay |
| preamplifier loads 12 um (gain +2 dB) | 11.2 / 12.0 | 313 ps at ss_hot |
| low-threshold PMOS in the self-biased inverters | 12.9 / 14.8 | worse |
| reference resistor 55 um, every tail about 1.4 times its current | 10.3 / 11.3 | 3.61 mW |
| standard-threshold diodes and copies | 11.0 / 11.7 | 2 to 5 ps more delay |
| pair 96 um, loads 10 um, preamplifier tail 45 um | 10.2 / 10.9 | rise − fall −17.8 ps at ff_hot: the pair near triode |
| pair 96 um, reference 60 um, standard diodes, feedback 5 kohm | 8.5 / 9.4 | 19.9 / 20.0 ps worst of 50; rise − fall −12.1 ps at ff, 105 °C, 1.89 V, R high |
| the same with the reference at 90 um | 10.6 / 10.6 | 3.0 mW, but +10.2 ps rise − fall and 302 ps at ss_cold |
| the same with a 4 kohm feedback resistor | 10.2 / 9.8 | slower at ss_cold |

Area and current each bought matching only where they did not slow the chain: a slower stage
lowered the slope that the receiver decides on and gave back what its matching won. The pair's
headroom set the last limit: at ff with R high the preamplifier's outputs reach within about
0.3 V of its common source, and a larger preamplifier tail than 16 times the reference tipped
its rise − fall past 10 ps there.

## Fix

In `cells/rx.spice`: the reference resistor at 60 um (about 20 kohm, 41 uA at tt), so the slow
corners keep more current; the preamplifier pair at 96 um in six fingers; the preamplifier tail at
16 times the reference (32 um), which keeps the pair out of triode at ff with R high; the
second-stage diodes and the converter's four copies as standard-threshold NMOS (0.6 of the
low-threshold device's mismatch at the same size, the diode node near 0.95 V); and the feedback
resistors at 5 kohm, which buys back 9 ps of the delay.

On the same bench, on fdf49dd: 14.90, 20.44, 20.44 and 14.48 ps worst at tt, ss_cold, ss_hot and ff_hot, every
sample within 25 ps; sigma 6.9, 8.6, 9.2 and 6.4 ps on rising edges. The sensitivity sum is 8.8
and 9.7 ps at ss_cold and ss_hot; the preamplifier pair is now the largest single share
(2.6 ps a device at ss_cold), then the second pair and the converter's PMOS mirrors. On `rx.sp`
the receiver takes 288.5 / 281.2 ps at ss_cold and 292.5 / 292.7 ps at ss_hot, its rise − fall lies
within −8.0 and +7.3 ps over the four corners and the six crossed ones, and it draws 3.50 mW at tt
instead of 2.97 mW. The fault `rx_pair_width` (the pair at 9.6 um) gives 38.4, 64.1, 51.0 and
36.5 ps worst at the four corners.
