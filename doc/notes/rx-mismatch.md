# Receiver pair mismatch

Bench `rx_pair` (`signoff sim signoff/outdriftslice.toml rx_pair --corner tt --samples 50`, the
kit's mismatch, schematic, 5 rising and 5 falling pad edges per sample) first gave 58.3 ps worst
for the symmetric receiver, 19 of 50 samples over the 25 ps row; the first receiver gave 73.2 ps,
29 of 50 over.

Cause: the rising and falling differences of a sample were anti-correlated (−0.94 over the 50
samples; sigma 22.6 ps of their half difference, 4.3 ps of their mean), so what differs between
the two receivers is an input offset, which the pad's slow crossing of vref turns into time at
about 1.6 ps per mV, the same for a fast or a slow receiver. A 10 mV step in series with each gate
in turn, one at a time, with the kit's Pelgrom coefficients (pfet 5.9, nfet_01v8_lvt 5.5 mV·um)
gave each device's share: the minimum-size diode loads and cross pair of the input stage, with
gm close to the pair's, 7 to 9 ps each, the pair 6 ps each, the mirrors 1 to 3.5 ps.

Upsizing that stage alone did not help: twice W and L on its loads and mirrors gave 49.5 ps worst,
a 48/0.3 pair 54.6 ps, and both slowed the receiver by 100 ps or more.

Fix: a preamplifier with poly loads (res_high_po, 2/8 um, about 1.5 kohm) and a 64/0.15 um pair
in four fingers takes the pad and vref, with a gain of about 2.7. The former input stage follows
it with its loads at 4/0.3 and 1.2/0.3 um. Each device's share is now at most 2.9 ps (the
preamplifier pair), 6.9 ps per receiver in all, 9.8 ps for the difference of two. rx_pair gives
21.3 ps worst (sample 40), all 50 samples within 25 ps.

Area: the gate area of the pairs, loads and mirrors went from about 13 um² to 32 um², the whole
cell's transistors from 28 um² to 65 um² (the two tails are 33 um² of it), and two 2/8 um poly
loads were added. The receiver draws 1.63 mA (2.93 mW) at tt, within its 3 mW share, after the bias
reference shrank from 100 to 32 uA.

The receiver with plain second-stage loads, low-threshold self-biased inverters with keepers and
one output inverter (design notes "Receiver eye at the slow corners: memory in the second stage",
"Receiver rise-fall difference across corners") gave 21.4 ps worst (sample 26) on the same bench
(`signoff sim signoff/outdriftslice.toml rx_pair --corner tt`, schematic, outside CI), and drew
2.97 mW at tt (deck `rx.sp`). A second pair of 12 or 14 µm instead of 16 µm gave 22.6 and 23.0 ps,
so it stays at 16 µm.

The receiver was changed again for its matching at the slow corners (design note "Receiver pair
mismatch at the slow corners", `doc/notes/rx-mismatch-slow-corners.md`), which gives its present
figures.
