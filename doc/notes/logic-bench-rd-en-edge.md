# Logic bench: pg_rst seen in the word rd_en rose

The bench first flagged a phase generator reset in any word whose `rd_en` was high. A burst
announced six words into a gap raised `rd_en` in the word after the logic had started its
`pg_rst` pulse, and the logic dropped the pulse on the next word clock edge, as a registered
output must. The flag fired, although the pulse ended seven words before the first strobe edge.

Fix: the bench holds a tap change or a `pg_rst` against the `rd_en` that the logic sampled at
the edge that launched it, and against a running strobe. A pulse launched after the logic saw
`rd_en` high, or any change under the strobe, is still a fault.
