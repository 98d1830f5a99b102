# Eye sweep flips in the slice logic

The first cut of the eye sweep took every change of sign of the summed Alexander votes as a flip
and the code of that step as its place. On an ideal eye it recorded a centre one to four codes
from a crossing at every tap, and both kinds of flip within a few codes of each other, where they
lie N/2 apart.

Run: the top `dqslice_logic` in Icarus under cocotb on an ideal eye written for this check and
not kept in the repository (5 ps a fine code, 170 ps a tap, 300 ps of fixed strobe delay, samples
random within 10 ps of a bit boundary, master flops flipping 6 ps each side of one UI), training
bursts of 16 alignment words with 8 words of notice and 10 of gap. N read 100 codes.

Cause: a sampler that sits on a crossing gives random samples, and with them random votes, over a
few codes. The sign then changes several times there, and the first change of each kind was kept.
A second fault showed once the eye model took each byte's codes when the byte was sampled: a word
reaches the detector two to three words after its samples were taken (decode register, deser,
FIFO synchroniser, assembly, word-clock capture), so the votes of each step still came from the
step before and the flips moved with the sweep's direction, up on rising taps and down on falling
ones.

Fix: a sign counts once it holds for SWEEP_CONFIRM (3) verdicts, the flip is placed midway between
the last code of the old sign and the first of the new, and each step lets SWEEP_SETTLE (3) words
pass before its votes count. On the same eye the centres came out at 91, 54, 20, 88, 53, 121, 87
and 52 over taps 0 to 7, against 90, 56, 22, 88, 54, 120, 86 and 52 from the eye's own geometry,
and the coarse step at 37 codes against 34. Training ended at tap 6, code 89, bit offset 5 (the
geometry gives offset 5), and 240 random words after it came back without error.

A third fault showed on an eye of 2.86 ps a code and 168 ps a tap, where N read 174 and the
sampling noise spans seven codes: with the data samplers on a crossing the votes are random, and
runs of three verdicts of one sign came often enough that tap 0 recorded a centre four codes after
its crossing. A centre of that kind inside the window would have placed the data samplers on a
crossing. A verdict now has a sign only when its summed votes reach SWEEP_MIN_VOTES (8) either
way, against about 30 votes a verdict in the open eye and a spread of about 5 on a crossing. The
spurious centres went, and the coarse step read 60 codes against 58.7 from the geometry. On an eye
of 13 ps a code (N 38) each tap shows several centres, so each tap now keeps the one deepest
inside the window, and training ended at code 112 in a window of 14 to 203.
