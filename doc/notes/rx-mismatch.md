# Receiver pair mismatch

Bench `rx_pair` (`signoff sim signoff/outdriftslice.toml rx_pair --corner tt --samples 50`, the
kit's mismatch, schematic, 5 rising and 5 falling pad edges per sample) gives for the symmetric
receiver a worst DQ-to-DQS delay difference of 58.3 ps, 19 of 50 samples over the 25 ps row. The
first receiver gave 73.2 ps, 29 of 50 over.

Cause: the rising and falling differences of one sample are anti-correlated (−0.94 over the 50
samples; sigma 22.6 ps of their half difference, 4.3 ps of their mean), so what differs between
the two receivers is an input offset, which the pad's slow crossing of vref turns into time. By
the kit's coefficients (pfet 5.9, nfet_01v8_lvt 5.5, nfet_01v8 3.4 mV·um) the minimum-length diode
loads, cross pair and mirrors give about 7 to 10 mV each, referred to the input, and the 16 um
pair about 4 mV.

Sizing tried, each against the same 50 samples:

| Change | Area of the pair, loads and mirrors | Worst mismatch | ss_cold delay |
|---|---|---|---|
| as built (pair 16/0.15, loads 2/0.15, mirrors 4/0.15 and 8/0.15) | about 13 um² of gate | 58.3 ps | 345 ps |
| pair 32/0.15, loads, cross pair and mirrors at twice W and L | about 43 um² (3.3x) | 49.5 ps | 491 ps |
| pair 48/0.3, the rest as built | about 37 um² (2.8x) | 54.6 ps | 454 ps |

Upsizing slows the receiver as fast as it shrinks the offset, since a slower receiver turns each
millivolt into more time, so Pelgrom sizing alone does not close the row at this current. Fix, not
made yet: a faster first stage (more current in the pair and a lower-capacitance converter) so the
offset-to-time slope falls, then the loads and mirrors at about 4x area; or a one-time trim of the
offset, which the row excludes (untrimmed).
