# Eye sweep: the centre deepest inside the window left the strobe delay unmatched

The sweep first chose, over all taps, the centre with the widest margin to the ends of its window
(14 to 255 − N − 14), and each tap kept its centre deepest inside that window. At ss_cold, with
47 codes a UI, that took tap 5 and data code 108 in the `model` bench (`signoff sim ... model
--corner ss_cold`, schematic block figures), about 1.8 ns of strobe delay that the DQ path does
not copy. The budget of the architecture counts about 200 ps of unmatched delay, so the 5% supply
step moved the sampling point past the eye: drift_margin 0.0005 UI on the step down with 19 bit
errors, where the model's own centre on tap 0 at code 58 kept 0.29 UI.

Fix: each tap keeps its lowest centre inside the window, and the sweep takes the lowest tap that
has one. The room of 14 codes below the centre is kept for drift, and the master still stays
within 255.
