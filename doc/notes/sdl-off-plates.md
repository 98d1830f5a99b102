# Off units' plates in the strobe delay line

An off unit's bottom plate hung on a minimum switch to ground and floated. It followed its node
through the unit capacitor, went below ground on falling edges, was clamped by the switch's
junction, and drifted back by leakage when the strobe stopped. The first edges after start-up or
after a quiet spell were therefore late, or lost at the slow corners, until the plates settled;
the block deck needed a slow first cycle, and the lane's step measurement needed isolated edges.

Fix: each unit has a minimum PMOS across it, gated by the same thermometer line as its switch.
When the line is low the PMOS shorts the unit, so the bottom plate follows its node inside the
rails and holds no charge over a quiet spell; when the line is high the PMOS is off, since its
gate is at VDD. One MOSFET a unit, 765 an instance. The first edge after 1 µs and after 100 µs
without strobe is measured against a settled edge by the quiet-spell deck.

The short loads each off unit's node with two junctions more than before, which cut the fine
span at ff_hot from 715 to about 410 ps with the old unit size (see sdl-span.md).
