# Deserialiser at the end of a burst

With a postamble of eight strobe edges the first lane delivered 131 of its 136 bits at tt, ss_cold
and ff_hot and 133 at ss_hot. The last bits stayed inside deser, and the next burst's first rclk
rise would have handed them out as a stale byte.

Cause: deser hands out words only on rclk rising edges, and rclk rises only on every eighth strobe
edge, from the first preamble edge on. Frame k, the samples of edges 4k to 4k+3, enters the frame
register on edge 4k+5 (ckd1) and leaves on the rise of edge 4k+8 if k is even and 4k+12 if k is
odd. A burst of N bits puts bit i on DQ from edge 8+i, and the clocks of edge 8+i+d sample it, where
d = -floor((Ds - Dq) / UI) comes from the sampling clocks' delay after their strobe edge (Ds) against
the DQ delay to the samplers (Dq). For every d from -3 to 4, that is Ds - Dq from -2 ns to +2 ns,
the last bit leaves on the rise of edge N+16: the ninth edge after the last bit's own edge N+7. An
eight-edge postamble ends on edge N+15, so the last rise comes on edge N+8 and 4+d bits stay behind:
five at d = 1 (tt, ss_cold, ff_hot in the first lane), three at d = -1 (ss_hot). The count is the
same at every corner, because deser moves only on clock edges and every step keeps positive setup
and hold at every corner (the step margins of the deser deck).

Fix: a postamble of 16 strobe edges (two bytes of DQS toggles with DQ low). A clock delay of 0.8
to 1.3 ns after the strobe edge gives d from -2 up to 4 for any DQ delay up to 2 ns more than the
clocks', so 16 edges hold at every corner whether or not DQ is matched. The deser deck sends 32
bits with d = 1 and 16 postamble edges at all four corners; every bit comes out in order, the last
one on the rise of postamble edge 9. Moved to d = -3 and d = 4, it still delivers all 40 bits at
ss_cold. With an eight-edge postamble it gives 27 of 32 at tt, and the five missing bits come out
in the next burst's first word.

No flush is possible inside deser: after the last rise of a burst there are always seven more
strobe edges, which take two more frames (postamble samples) that no rclk rise follows. They come
out on the first rise of the next burst. With 16 postamble edges they hold only postamble samples,
so they are zero for every d up to 4.

rtog turns on every rclk rise. With bursts of whole bytes, every rise brings the two frames taken
since the rise before, so rtog moves once per word that carries samples not handed out before and
stops with rclk during idle. deser has no reset and cannot tell idle from a pause, so the first
word of a burst (the previous burst's last two frames, or the samplers' power-up states after
power-up) is marked new too: the logic drops it along with the preamble words.

When the strobe stops, the phase generator keeps two data and two edge phases high (ckd2, ckd3,
cke2, cke3 after a burst of whole bytes) until its reset; rclk stops low. deser sees no clock edge
either way, and its outputs do not move through the stop or through the reset.
