# The DQ line's fixed code on the extracted lines

With both delay lines drawn and simulated from Magic's extraction, every fine node carries about
6.3 fF of wire where the schematic estimated 3 fF, so both lines are slower at code 0. The DQ
line sits at a fixed code and the strobe line's data code is trained by the logic; with the DQ
line at code 32, the logic trained the strobe data code to 14 at ss_cold (data / edge / master
14 / 37 / 60, lane at ss_cold in `.ci/run` on 69b676e, 0 errors in 128 bits), one UI below the
eye it had found on the schematic (61), with only the 14 codes of drift room that the
architecture keeps.

Two things failed there:

- The model bench stopped: its bit alignment searched only offsets of 0 to 39 bits, and at code
  14 a data sample reads the bit before its strobe edge's own (offset −1). Fix: `bit_offset`
  searches −8 to 39 bits (`tests/test_model_link.py`).
- With that fixed, drift_margin at ss_cold was 0.166 UI against 0.2 (ramp down; the data code
  ended at 9 to 11 and the edge-offset error reached 47 to 50 ps; `signoff sim ... model
  --corner ss_cold`).

Fix: the DQ line's fixed code raised to 64, one of the model's measured codes, which moves the
strobe codes up by about 32 at every corner. The model bench then gave (signoff sim, stock build,
one corner each): drift_margin 0.355, 0.215, 0.258 and 0.289 UI at tt, ss_cold, ss_hot and ff_hot
with trained codes 43 / 67 / 91 at ss_cold and 49 / 131 / 213 at ff_hot; ber_margin 0.345,
0.235, 0.32 and 0.23 UI (the stretch row, missed at ss_cold and ff_hot). A code of 48 is not one
of the model's measured codes, so the model bench could not run it.
