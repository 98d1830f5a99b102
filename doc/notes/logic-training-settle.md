# Codes taken before the master caught up

In the first cut training went from the move to the centre straight to the alignment and then to
tracking. On the ideal eye of the note on the eye sweep flips (5 ps a code, N 100), the first
words after training showed data 100, edge 140 and master 180, so the edge sat 40 codes above the
data instead of 50, and the tracking loop, which puts the edge samplers on the crossings, held the
data samplers 50 ps late until the master caught up a burst later.

Cause: the data code ramps one unit a word during the move, in bursts and in gaps alike, while
the master counts votes only after words with transitions, at most 1.33 units a word, so it falls
behind over the move. The codes that training hands on were taken in that lag.

Fix: a settling stage after the move runs the tracking, master and edge loops for SETTLE_WORDS
(64) words with transitions before the alignment, and the loops keep running through the
alignment. On the same eye the first words after training then showed data 85, edge 135 and
master 186, and over the next four bursts the master stayed 99 to 101 above the data.
