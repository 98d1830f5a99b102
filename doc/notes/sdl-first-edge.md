# First strobe edge after a quiet spell

The architecture asks that the first edge after a quiet spell of any length have the delay of a
settled edge, and `signoff/pending` aims at 2 ps. The quiet-spell deck's 100 µs spell never
finished (stopped after 105 minutes), so we replaced it by its limit.

## The deck

`benches/blocks/sdl_quiet.sp` runs the strobe instance (data, edge and master sections at codes
32, 128 and 224, all enabled, both selectors at tap 0) and the DQ instance (data section at the
lane's code 32, edge and master disabled), loaded as in the lane from the route table.

- From rest. The transient starts from the operating point with the strobe input resting low, as
  the receiver holds it while the line rests at ground (no `uic`). Ten 1 GHz periods follow. The
  operating point is the end of a spell of any length.
- After 1 µs. Ten more periods start 1 µs after the last falling input edge of the first group.

Each first rising and falling edge is compared with period 10 of its own group. The deck prints
`first_rest_<section>_<rise|fall>_ps`, `first_1us_<section>_<rise|fall>_ps`, the settled delays
`settled_<section>_<rise|fall>_ps` and `spread_<section>_<rise|fall>_ps`, the largest minus the
smallest delay over periods 5 to 10 of both groups, for the sections data, edge, master and dq.

Trapezoid sources that drive only their own resistor put a breakpoint every 8 ps from 0.5 ns
before each group until 18.5 ns after it. ngspice cuts the step at every breakpoint and lets it
double from there, so the step stays at 4.1 ps or less while edges pass, with the same pattern
before the first edge as before a settled one. The 1 µs spell runs on the 5 ns ceiling and the
truncation error control.

## Figures

Deck `sdl_quiet.sp`, schematic, 20 rising and 20 falling input edges a run,
`python3 -m outdrift.run_block benches/blocks/sdl_quiet.sp --corner CORNER`.
First edge minus settled edge (ps), rise / fall:

| Section (code) | ss_cold, from rest | ss_cold, after 1 µs | ss_hot, from rest | ss_hot, after 1 µs |
|---|---|---|---|---|
| data (32) | −3.28 / +0.22 | +0.47 / −0.15 | +2.06 / −0.59 | +1.04 / −0.50 |
| edge (128) | −3.45 / +0.40 | +0.53 / −0.07 | +2.38 / −0.58 | +1.22 / −0.48 |
| master (224) | −0.61 / +0.03 | +0.69 / −0.21 | +2.46 / −0.61 | +2.04 / −0.61 |
| DQ data (32) | −2.21 / +0.70 | +0.51 / −0.14 | +2.84 / +0.06 | +0.85 / −0.50 |

Settled delays from the input (ps), rise / fall:

| Section | ss_cold | ss_hot |
|---|---|---|
| data | 4195.9 / 4168.9 | 4394.5 / 4385.9 |
| edge | 5191.7 / 5164.7 | 5278.2 / 5270.1 |
| master | 6247.3 / 6216.8 | 6251.1 / 6241.3 |
| DQ data | 4190.3 / 4164.4 | 4389.9 / 4381.6 |

The spread of the settled delays is 0.07 to 0.15 ps at both corners. Every falling first edge and
every first edge after 1 µs at ss_cold is within 0.7 ps. The first rising edge from rest misses
2 ps on the data, edge and DQ sections at ss_cold (early by up to 3.45 ps) and on every section at
ss_hot (late by up to 2.84 ps), and after 1 µs at ss_hot the master's is 2.04 ps late.

At tt (2119 s of CPU) every first edge is within 1.6 ps. From rest, rise / fall, data +0.87 /
−0.74, edge +0.79 / −0.71, master +0.51 / −0.67, DQ +1.54 / −0.52. After 1 µs, data +0.32 / −0.76,
edge +0.34 / −0.75, master +0.29 / −0.76, DQ +0.29 / −0.75. Settled rise / fall delays are 3284.3 /
3269.4 (data), 3840.9 / 3826.7 (edge), 4430.1 / 4415.5 (master) and 3280.4 / 3265.5 ps (DQ), and
the spread is 0.14 ps or less. The deck was not run at ff_hot.

Each run took 37 CPU minutes (2249 s at ss_cold, 2211 s at ss_hot, one thread, 3.5 GB), far above
the few minutes aimed at. The two groups hold about 20 000 time points between them, and at each
ngspice evaluates both instances' 5000 MOSFETs two to three times. Both groups settle by their
second period (at ss_cold the second rising edge of the data section is within 0.04 ps of the tenth), so groups of four periods would cut the windows by about a third.

## The time step's share

We reran the first group at ss_cold with the breakpoint pitch halved to 4 ps (step at most
2 ps, 20 650 time points for 19.5 ns). Against the 8 ps pitch the first-edge figures moved by
0.00 / 0.08 (data), 0.42 / 0.23 (edge), 0.12 / 0.12 (master) and 0.15 / 0.06 ps (DQ), rise / fall.
The step itself therefore makes at most 0.4 ps of the figures, and the settled spread of 0.15 ps
or less says the same of the settled edges.

## Cause

We traced the same deck with the coarse chain, the selector, every eighth fine node and some off
units' plates saved (ss_cold both groups, ss_hot the first group only). First rising edge minus
settled one along the data section (ps):

| Run | tap 0 buffer | selector output | fine n0 | n8 | n32 | n64 | outd |
|---|---|---|---|---|---|---|---|
| ss_cold, from rest | +0.09 | +0.42 | +0.61 | +0.06 | −1.60 | −3.15 | −3.28 |
| ss_cold, after 1 µs | +0.10 | +0.41 | +0.56 | +0.47 | +0.46 | +0.47 | +0.47 |
| ss_hot, from rest | +0.32 | +0.75 | +0.92 | +1.11 | +1.58 | +2.02 | +2.06 |

After 1 µs at ss_cold the whole error comes from the selector, is the same at every fine node and
stays under 0.7 ps. From rest the fine section adds to it stage by stage, by −0.11 ps a stage pair
at ss_cold and +0.035 ps at ss_hot, and only on the edge that raises the odd nodes, the ones that
rest low. The falling first edges gain nothing along the fine section.

An off unit's plate is shorted to its node by a PMOS whose gate is the unit's line, low. On a node
that rests high the PMOS conducts and the plate sits at the node. On a node that rests low the PMOS
has no gate drive, and the plate floats between two off devices. Its level at rest is set by their
leakage. After each falling edge in traffic the short leaves it 210 mV above the node at ss_cold
and 215 mV at ss_hot. At the operating point it sits 449 mV above the node at ss_cold and 131 mV at
ss_hot. At ss_cold it moved by 0.2 mV over the 1 µs of idle, so only the operating point shows the
rested state there. On the first rising edge each odd node's plates therefore start 240 mV higher
than in traffic at ss_cold and 85 mV lower at ss_hot, which is why the two corners err in opposite
directions. At ss_cold each odd node rises about 0.3 ps late and the falling even node after it
comes about 0.4 ps early. The master section, with 31 units off, moves least. The edge section
moves more than the data section although fewer of its units are off (127 against 223). The
tap buffer and selector add +0.4 ps at ss_cold and +0.75 ps at ss_hot to the strobe instance's
first rising edge, at ss_cold after 1 µs as well as from rest. Most likely a node there has not
quite settled half a period after the previous edge, and this part is below the aim by itself.
The first edges after 1 µs at ss_hot, up to 2.04 ps on the master, were not traced. The plates leak far faster there, so part of the rested
error is likely to be reached within 1 µs.

The DQ instance's selector output comes 1.24 ps late from rest against 0.42 ps in the strobe
instance, and 0.39 ps against 0.41 ps after 1 µs. The two differ only in the disabled edge and
master sections. Their input NAND2's inner node has no path to ground while the enable is low.
A 6 ns run of the same deck at ss_cold shows it at 0 V at the operating point, charged to 890 mV
through the tap-side NMOS by the first tap pulse and held there in traffic. The first rising tap
edge from rest has to charge it, which loads the DQ instance's tap by the extra 0.8 ps.

## What a fix would be

The plate must sit at its node at both rest levels. A complementary short, an NMOS across each unit
beside the PMOS with its gate on the inverse of the unit's line, conducts when the node rests low.
The inverse can come from the logic's decoder as a second line a unit (255 more MOSFETs and lines
a section), or from a minimum inverter a unit in the cell (765 more MOSFETs a section). The cell is unchanged here, since a cell change needs
review. The parked input gates of the DQ instance need their inner node held while disabled. A
minimum PMOS from the inner node to VDD, gated by the enable, holds it at VDD while the section is
disabled, so the tap-side NMOS never turns on and loads the tap alike at rest and in traffic. It is
off while the section runs.
