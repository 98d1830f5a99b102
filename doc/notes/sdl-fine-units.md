# Fine sections with units of two codes

Every fine section has 255 unit capacitors, one a code, each with a switch and a short: 510 of
the section's 644 MOSFETs and 1530 of the strobe line's 2174. This note asks, from measured
steps and before anything is built, whether units of two codes keep every step positive at
ff_hot and within 13 ps at the slow corners.

## Runs

| Run | What | Corner | CPU (s) |
|---|---|---|---|
| present sweep | `signoff sim signoff/outdriftslice.toml sdl_sweep --corner ss_cold` | ss_cold | 608 |
| present sweep | same, `--corner ff_hot` | ff_hot | 598 |
| present sweep | same, `--corner ss_hot` | ss_hot | 589 |
| emulated scheme | one present fine section, the scheme's 256 codes, 10 ps ceiling | ff_hot | 716 |
| emulated scheme | same, and 34 codes of the present decode | ss_cold | 819 |
| emulated scheme | same, the scheme's 256 codes | ss_hot | 677 |
| time step check | scheme codes 0 to 8 and 24 to 29, present codes 0 to 8, 2 ps ceiling | ss_cold, ff_hot, ss_hot | |
| time step check | scheme codes 198 to 206 and 249 to 255, 2 ps ceiling | ss_cold | |

All on the faster ngspice build, schematic, commit 978bab0, with the sweep's save list given again
after each `reset` (113 MB a sweep). CPU is user time on a shared machine. Each sweep steps every
code of the data and edge sections once on both input edges; its delays are paired by
`outdrift.sweep.delays`, and d(k) is the change of delay when unit k turns on.

The emulation runs one present fine section (`sdl_fine` from the run's cells) driven by an
inverter of a tap buffer's size, its output loaded by a phase generator input and 20 fF, the lines
static through 100 Ω, 1 GHz, and reads the fourth rising and falling edge from the fine input to
the output. A double on node j is two present units on node j, each with its own minimum switch and
short, where a built double would have one switch and one short of twice the width.

## The measured spread and its structure

Unit k sits on node j = (k − 1) mod 64 + 1, with m = (k − 1) div 64 units already on that node.
On a rising input edge the odd nodes rise and the even nodes fall. Sweep, data section, mean
[smallest..largest] of d over nodes 1 to 63, ps (the edge section's means agree within 0.15 ps):

| Corner | input edge | node moves | m = 0 | m = 1 | m = 2 | m = 3 |
|---|---|---|---|---|---|---|
| ss_cold | rise | up | 9.52 [8.44..10.75] | 10.65 [10.23..11.15] | 11.11 [10.44..11.66] | 11.35 [10.88..11.74] |
| ss_cold | rise | down | 10.25 [9.07..11.88] | 10.62 [10.06..10.92] | 10.73 [9.90..11.40] | 10.81 [10.21..11.23] |
| ss_cold | fall | up | 9.42 [8.30..10.59] | 10.46 [9.91..11.07] | 10.90 [10.36..11.34] | 10.89 [10.61..11.16] |
| ss_cold | fall | down | 10.37 [9.14..11.75] | 10.77 [10.18..11.38] | 10.97 [10.20..11.68] | 11.24 [10.88..11.71] |
| ss_hot | rise | up | 7.71 [7.34..8.10] | 9.07 [8.32..9.91] | 9.89 [9.51..10.34] | 10.27 [10.06..10.59] |
| ss_hot | rise | down | 9.48 [9.13..9.85] | 9.96 [9.10..10.99] | 10.18 [9.82..10.67] | 10.37 [10.13..10.81] |
| ss_hot | fall | up | 7.47 [7.15..7.88] | 8.46 [8.03..8.93] | 8.97 [8.77..9.38] | 9.18 [8.92..9.48] |
| ss_hot | fall | down | 9.70 [9.38..10.05] | 10.57 [9.99..11.08] | 11.07 [10.81..11.31] | 11.44 [10.86..11.73] |
| ff_hot | rise | up | 3.04 [2.33..4.48] | 3.30 [2.70..3.82] | 3.04 [2.59..3.54] | 3.16 [2.74..3.77] |
| ff_hot | rise | down | 3.27 [2.34..4.08] | 3.28 [2.96..3.73] | 3.73 [3.41..4.06] | 3.76 [3.26..4.26] |
| ff_hot | fall | up | 3.21 [2.62..3.83] | 3.35 [2.92..3.91] | 3.24 [2.63..3.54] | 3.12 [2.77..3.52] |
| ff_hot | fall | down | 3.08 [2.49..3.70] | 3.24 [2.66..3.98] | 3.53 [2.93..3.89] | 3.80 [3.35..4.12] |

- Polarity: a falling node gains more than a rising one. At ss_hot 1.8 to 2.3 ps a unit on the
  falling input edge at every m and on the rising edge at m = 0, shrinking to 0.1 ps at m = 3; at
  ss_cold under 1 ps, at ff_hot under 0.7 ps.
- Units already on the node: on a rising node the step grows from m = 0 to m = 3 by 1.5 to 1.8 ps
  at ss_cold and 1.7 to 2.6 ps at ss_hot, on a falling one by 0.6 to 1.7 ps; at ff_hot by 0.7 ps
  at most.
- Position along the chain: none. Nodes 1 to 8 and 56 to 63 average within 0.06 ps of each other
  at every corner. Node 64, before the output driver, gains up to 1.3 ps less.
- The rest, 0.18 to 0.40 ps rms and up to −1.4 and +1.6 ps, is mostly the sweep's own time step.
  At ss_cold the present steps of codes 1 to 8 read 8.22 to 11.52 ps in the static runs at the
  sweep's 10 ps ceiling (the sweep reads 8.44 to 11.01), and 9.39 to 10.35 ps at a 2 ps ceiling,
  where they simply alternate with the node's polarity (rising node 9.4 to 9.5, falling 10.3).
  Each unit moves every later edge, and with it the points where the 10 ps steps fall, by about a
  step's worth, so each delay carries about ±1 ps of its own time step error.

The global spread gives the step budget of the architecture's pairing, 2·d_max − d_min: 15.46 ps
at ss_cold, 16.36 at ss_hot and 6.87 at ff_hot, and 2·d_min − d_max = −0.29 ps at ff_hot. That
bound puts the largest double and the smallest odd unit at one step. The scheme below keeps them
apart: the odd unit switched at code 2k+1 sits on the polarity of double k+1, so the polarity term
cancels, and an odd unit on a node whose own double turns on last in the first pass sits at m = 0
while the doubles fill m = 0 and 1, and at m = 2 while they fill m = 2 and 3, so the m term nearly
cancels too. What is left is the spread about the (polarity, m) mean, most of it time step error.

## The scheme

- 126 doubles, each two unit squares on one node with one switch and one short. Pass 1: double k
  on node k (k = 1 to 64). Pass 2: the 62 nodes other than 63 and 64, odd and even alternating.
- Two odd units, on node 63 (odd) and node 64 (even). Code 2k+1 adds the one on the polarity of
  double k+1.
- Codes 254 and 255 each add one single, on nodes 64 and 63, to the odd unit of code 253.
- Every node carries at most four squares, as today, and consecutive doubles alternate polarity.
- 130 units: 260 switch and short MOSFETs a section instead of 510.

Odd units elsewhere were tried on the model below. On nodes 1 and 2 the largest step at ss_cold
reaches 13.06 ps. The best pair of all 1024 (nodes 55 and 4, 12.16 ps) wins on the sweep's time
step error, not on structure. Nodes 61 and 62 would avoid node 64's smaller step, but the present
cell, with three units on node 64, cannot emulate them. A double split over two nodes of one
polarity needs a switch and a short for each plate, since two plates joined would couple the
nodes while off, so it saves nothing.

## Worst steps

Model: each node adds F_j(n) = d(j, 0) + … + d(j, n − 1) for its n squares on, from the sweep's
single-unit steps. A double's step is thus taken as the sum of the two single steps it replaces on
its node, and nodes add independently. Emulated: the static runs above. ps; the line is at most
13 at the slow corners and positive at ff_hot.

| Corner | present, sweep | model, even→odd | model, odd→even | emulated 10 ps, even→odd | emulated 10 ps, odd→even | emulated 2 ps, steps run |
|---|---|---|---|---|---|---|
| ss_cold | 8.29 .. 11.88 | 9.00 .. 11.48 | 8.85 .. 12.59 | 9.06 .. 11.15 | 8.64 .. 13.41 | 9.16 .. 11.93 |
| ss_hot | 7.15 .. 11.76 | 7.39 .. 11.76 | 7.58 .. 12.33 | 6.91 .. 11.27 | 8.05 .. 12.68 | 7.02 .. 12.44 |
| ff_hot | 2.09 .. 4.48 | 2.47 .. 4.12 | 1.98 .. 5.57 | 2.76 .. 3.62 | 2.57 .. 4.24 | 2.89 .. 3.61 |

The model covers both sections and both edges, the emulation one section on both edges. On the
structure alone (every d replaced by its (polarity, m) mean) the model gives 9.42 to 11.41 ps at
ss_cold, 7.47 to 11.44 at ss_hot and 2.93 to 3.81 at ff_hot. In the 10 ps emulation the even→odd
steps (one odd unit at the end of the chain, where the time step pattern before it is unchanged)
spread by 0.2 to 0.4 ps rms, and the odd→even steps (a double anywhere) by 0.6 to 1.4 ps rms about
means of 11.0 and 11.5 ps at ss_cold, 10.0 and 10.9 at ss_hot, and 3.4 and 3.6 at ff_hot (first
and second pass).

At a 2 ps ceiling (28 steps at ss_cold and ss_hot: codes 1 to 8, 25 to 29, 199 to 206 and 250 to
255; at ff_hot the first 13 of them) the steps are regular and follow the structure: even→odd
(with the singles of codes 254 and 255) 9.16 to 11.22 ps and odd→even 10.02 to 11.93 ps at
ss_cold, 7.02 to 11.29 and 7.92 to 12.44 ps at ss_hot, 2.89 to 3.29 and 3.06 to 3.61 ps at
ff_hot. The same codes at 10 ps read up to 13.41, 12.59 and 3.77 ps. At ss_hot the largest, 12.44 ps, is a double on a falling node (2 × about
10.3 ps) less the odd unit on node 64, which gains about 1.3 ps less than another falling node
there. On the model, odd units on nodes 61 and 62 lower the largest step at ss_hot from 12.33 to
11.62 ps and leave ss_cold at 12.66 and ff_hot at 1.83 ps (all on the sweep's noisy d), but the
present cell cannot emulate them.

Margin for the double taken as two singles: on the sweep's d the model leaves 0.41 ps under 13 at
ss_cold, 0.67 ps at ss_hot and 1.98 ps above zero at ff_hot, less than the time step error in d
itself, so the model alone cannot decide. The emulation needs no such approximation, only that
a double's single switch and short of twice the width act as two minimum ones; at 2 ps it leaves
1.07 ps at ss_cold and 0.56 ps at ss_hot in the steps run, and at 10 ps over all codes 2.57 ps
above zero at ff_hot.

Rise − fall: the odd unit at code 2k+1, and at codes 2k with k odd the last double, are the only
units not paired with one of the other polarity. Against the present decode at the same code the
model moves rise − fall by at most 4.52 ps at ss_cold, 4.83 at ss_hot and 2.66 at ff_hot; the
present sweep itself moves it over the codes by −2.6 to +2.4 ps. In the emulation (10 ps) the
scheme's rise − fall moves over all codes by −3.8 to +0.7 ps at ss_cold, −5.6 to +0.7 at ss_hot and
−1.4 to +0.7 at ff_hot from its code-0 value.

## MOSFETs saved

| | present | scheme | saved |
|---|---|---|---|
| a fine section | 644 | 394 | 250 |
| strobe line (three sections), and the sweep's line | 2174 | 1424 | 750 |
| lane, two whole lines as today | 6366 | 4866 | 1500 |
| lane with a DQ line of one section | | | 1000 |
| thermometer lines a section | 255 | 130 | 125 |

## Recommendation

Build the two-code scheme with the odd units on nodes 63 and 64. Measured on the present cell with
its patterns, every step is positive at ff_hot (2.57 ps at least over all 255 steps at 10 ps) and
within 13 ps at ss_cold (11.93 ps at 2 ps), and it takes 750 MOSFETs out of the strobe line and
1500 out of the lane. Three conditions go with it.

- ss_hot is the tight corner: 12.44 ps in the steps run at 2 ps, 12.68 ps over all steps at 10 ps.
  The architecture's 13 ps line is written for ss_cold; the row's 15 ps holds at every corner.
  Before the cell is drawn, the built section is swept at ss_hot and ss_cold at a 2 ps ceiling
  over every code, and odd units on nodes 61 and 62 are compared there.
- The sweep's 10 ps ceiling reads each step with about ±1 ps of time step error at ss_cold and
  twice that on a double. It would print about 13.4 ps at ss_cold for this scheme, over the 13 ps
  line and under the 15 ps row, where the 2 ps runs give 11.9. The present cell's 11.88 ps there
  carries the same kind of error: its codes 1 to 8 step 9.4 to 10.4 ps at 2 ps and 8.2 to 11.5 ps
  at 10 ps. The sweep's step figure needs a
  time step that holds the edges' crossings to a few tenths of a ps.
- A double switching onto a node that rests high pulls it about twice as far as a unit. The
  architecture's limit on units switched at once (an added clock edge) and the first edge after a
  quiet spell are measured on the built section at ss_cold and ss_hot.

## What a build touches

- `cells/sdl_gen.py`, `fine()`: 126 doubles (two squares, one switch and one short each, widths set
  so that a double charges like two units), two odd units and two singles on the nodes above; the
  section's line ports drop to 130, and `top()` and the port lists follow.
- `rtl/dqslice_therm.sv`: the decode of an 8-bit code to 130 lines (doubles below code div 2, on odd
  codes the odd unit of the next double's polarity, the two singles at 254 and 255), still
  registered, so that an odd-to-even step switches its two lines on one clock edge;
  `rtl/dqslice_logic.sv`, `tests/rtl/therm_tb.sv` and the logic benches' line widths.
- `benches/lib/therm_gen.py`: `therm_static` from the same decode; `therm_step` turns an odd unit off
  while its double turns on, both while their nodes rest, with the schedule's node arithmetic for
  the new placement.
- `benches/sdl_sweep.sp`, `benches/blocks/*.sp`, `outdrift/lanedeck.py` (`sdl_ports`),
  `model/decks.py` (its code groups become decoded patterns) and `outdrift/sweep.py` wherever they
  name 255 lines; the sweep's pairing stays.
- Checks the build adds: the dip of a node resting high when a double (twice a unit's charge)
  switches onto it, and the first edge after a quiet spell, at ss_cold and ss_hot.
