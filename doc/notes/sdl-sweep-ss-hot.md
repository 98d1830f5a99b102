# Code sweep gave no value at ss_hot

In the CI run of the final strobe delay line, `sdl_sweep` at ss_hot measured every fine code (the
largest step 12.9 ps), but in the tap part the master output showed fewer rising edges than the
sweep's schedule expects: `meas tran m_r when v(xsdl.outm)=... rise=283` found nothing, so the run
gave no value and row delay_step failed there. The same deck passed at tt, ss_cold and ff_hot.

## Cause

A rerun of the deck at ss_hot outside CI, with every node written out after the transient, shows
that the master section swallows the first strobe pulse after each tap change from tap 5 on. In
the tap part the data and edge sections sit at code 0 and the master at code 255; each tap gets
three 500 ps pulses after about 6 ns without strobe.

Width of the first pulse after the gap (ps), 50% of VDD, along the path at ss_hot:

| Tap | coarse tap output | selector output | master n0 | n16 | n24 | n28 | n32 |
|---|---|---|---|---|---|---|---|
| 0 | 496 | 479 | 466 | 452 | 437 | 429 | 425 |
| 4 | 472 | 443 | 429 | 396 | 359 | 326 | lost |
| 5 | 465 | 435 | 421 | 380 | 325 | 224 | lost |

The second and third pulses of a group come through 30 to 100 ps wider than the first, and in the
code part, where the strobe never stops, a pulse keeps its width along the fully loaded section.
So three things add up:

- the coarse chain narrows a pulse by about 6 ps a tap at ss_hot, and the selector by a further
  18 to 29 ps;
- with every unit on, the first pulse after a quiet spell shrinks by about 1.3 ps a stage at
  first: its leading edge starts from a node that has settled at the rail, its trailing edge from
  one that has not;
- the shrinking feeds itself: the narrower the pulse, the less each node settles before the
  trailing edge, and below about 400 ps the pulse collapses within the last eight stages.

The same memory of the previous edge is what `sdl_quiet.sp` shows as a 10 to 13 ps error on the
first edge after a spell at ss_cold.

## Fix

The fine sections now have 64 stages of at most four units and the tap path was resized for its
rise-fall balance (sdl-fine-stages.md): a node settles within half a period at full code, so a
pulse after a quiet spell keeps its width. The sweep's line schedule had to follow: the lines
are timed from each unit's node, so `benches/lib/therm_gen.py` takes the stage count from the cell
generator and places each unit's turn-on from the units of its code on the nodes before it, and
the pilot measures all 64 nodes.

With the old schedule on the new cells (units mapped to 32 nodes) the ss_hot run gave steps of
−8.8 to 33 ps; with the stage count right but the arrival taken from the average stage of the
code, 0.04 to 17.8 ps, since a unit near the middle of the chain then turned on while the previous
code's edge was still on its node. With the schedule above, `signoff sim ... sdl_sweep --corner
ss_hot` measured every edge: largest step 10.5 ps, range 4216 ps; at ss_cold 11.03 ps and
4435 ps (schematic, outside CI). The rising step from code 0 to code 1 reads −0.04 ps at ss_hot
and −0.09 ps at ss_cold, where every other step is 6.8 ps or more; the block deck `sdl.sp`, with
settled edges, gives +7.0 ps for that step at ss_hot. That points at the sweep's code-0 edge, the
fourth after the start, rather than at the line; it was not traced further.
