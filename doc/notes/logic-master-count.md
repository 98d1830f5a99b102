# Master loop counting window

In the first cut the rx gearbox enabled the master votes after every word with transitions and
left them enabled until idle was recognised, and it blanked the first four words of each burst.

Run: the top in Icarus under cocotb on the ideal eye of the note on the eye sweep flips, trained,
then 60 bursts of four random words with the fixed strobe delay growing 3 ps a burst. The data
code followed from 88 down to 28, while the master stayed at 188 to 189, so the codes per UI read
150 against 100 and the edge code sat 25 codes late.

Cause: with four-word bursts every word fell inside the blanking, so the master never counted. In
longer bursts the votes stayed enabled through the postamble and the 16 idle cycles after the
strobe stopped, when the detector flops hold their last sample.

Fix: the votes count in the four clk250 cycles after each word with transitions and not
otherwise, and MASTER_BLANK_WORDS is 1. The synchroniser takes two cycles and the first word of a
burst comes after the preamble and 32 strobe edges, so the flops hold fresh samples by then. The
same run then kept the master 98 to 103 codes above the data code from 90 down to 57, with no
error in 240 words.
