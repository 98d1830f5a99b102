# Phase generator reset overlapping a burst notice

The first cut registered `pg_rst` on the word clock and cleared it on the first edge that sampled
`rd_en` high. The logic bench's cases `announced_gap` and `one_word_bursts`, run on the bench's
link double (an ideal eye of 5 ps a code and 250 ps a tap), flagged `pg_rst` high in a word in
which `rd_en` was already high, for bursts announced 6 and 7 words into a gap. Those are the gaps
in which the pulse, which starts about five words after `rd_en` falls, was still running when the
next notice came.

Cause: a registered output can only follow `rd_en` one word late, and the logic cannot know when a
notice will come.

Fix: `pg_rst` is the registered pulse gated by `rd_en`, so it drops in the word in which `rd_en`
rises. Its reset value became 0, which also keeps it known while `rd_en` is unknown in reset. The
same cases then passed with no logic fault, and the reset test still reads no unknown output bit.
Taps were never affected, since they change only on an edge that samples `rd_en` low.
