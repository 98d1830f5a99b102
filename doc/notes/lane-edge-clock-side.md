# Edge clocks on the wrong side of the data clocks

The first lane run with codes placed from block measurements made 6 errors in 128 bits at tt. The
samplers' input was clean at every data decision (dq − dqb at ±1.75 V, and the signs read there
matched all 128 bits sent), and every error was a one read as zero from the sampler on ckd0 (bits
rd0 and rd4 of deser's word).

Cause: the placement took the edge code nearest the data code, data code 90 and edge code 38, so
the edge clocks ran half a UI before the data clocks. Sampling does not care which side, but deser
does: its holding latch for the ckd0 sample closes on cke3, which then rose before that sample had
resolved. The training burst of the first lane had always put the edge code above the data code
(99 and 152 at tt), so this had never shown.

Fix: the edge samplers decide half a UI after the data samplers, by construction of the edge code
(tap and code delay = data delay + UI/2 + the difference of the two samplers' lags), with the next
tap when the edge code would pass 255. A test holds the order.
