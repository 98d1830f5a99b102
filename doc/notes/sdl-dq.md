# The DQ path's own delay line

Until now the DQ path ran through a whole copy of the strobe line with its edge and master
sections parked: 2174 MOSFETs, of which the two idle sections were 1288 and the detectors 78,
each costing set-up and memory on CI's ngspice whether it ran or not.

`sdl_dq` (`cells/sdl_dq.spice`, written by `cells/sdl_gen.py`) holds the strobe line's coarse
chain and tap buffers, one tap selector and one data section, from the same generator functions
as the sdl, plus dummies for every load that the strobe line's data path sees:

| Strobe line | Load on the data path | In sdl_dq |
|---|---|---|
| edge selector on the same tap buffers | a second pass gate on each tap, open on the selected one | a second `sdl_dq_mux8` on the same select lines, its output on its wire |
| master section on the data tap | a second fine input NAND2, running, and its first stage | a copy of the NAND2 on `en` and a first-stage inverter with its row wire |
| master detector on `outd` | the `fd` inverter, which drives `rd` and one flop's two clock inverters | an `fd` inverter and one gate of three times its size |

The dummy selector's output carries only its wire: the selector's first buffer stands between
its output and the taps. 812 MOSFETs, 1362 fewer than the copy it replaces.

## Subcircuit names

Each line's file holds its own copies of the shared subcircuits, named after the cell
(`sdl_mux8`, `sdl_fine` in `sdl.spice`; `sdl_dq_mux8`, `sdl_dq_fine` in `sdl_dq.spice`), written by
the same functions. A deck that includes both cells has no duplicate names, and each file is
complete by itself, which is what a drawn block needs: its LVS reads its own schematic, and an
extracted netlist of one line replaces that line alone. Had `sdl_dq.spice` borrowed `sdl_fine`
from `sdl.spice`, an extracted strobe line would have taken the DQ line's section with it.

## Match

`benches/blocks/sdl_dq.sp` drives both lines from one source through equal inverters with the
receiver's route, at taps 0 and 7 and codes 0, 128 and 255, with both strobe selectors on the
DQ line's tap and every strobe section at the same code, each output into a phase generator
input and its route. `python3 -m outdrift.sdldq --corner C` runs it and prints the DQ line's delay
less the strobe line's data section on rising and falling edges, each from its own input.

Within 0.031 ps at every point at tt, ss_cold, ss_hot and ff_hot (schematic, fast ngspice build,
commit d289466). The dummies carry the match: with the master input dummy left out the DQ line
came 26 to 31 ps early at tt, and with the dummy selector left out 19 to 23 ps early, so the
2 ps check sees either one. The dummy selector follows the DQ line's own select lines, so the
two lines match while the strobe's edge selector sits on the data selector's tap.

At tap 0 and code 128 on a 1 GHz clock the DQ line draws 7.3 mW at tt against the strobe line's
19.0 mW with its three sections.

## Cost in the lane

The lane at tt on CI's ngspice build (`FARM_NGSPICE=0 signoff sim ... lane --corner tt`, 128 bits,
schematic), the base commit 978bab0 against this line's commit 134bb71, one after the other on
the same shared machine:

| | base, DQ as a parked sdl | sdl_dq |
|---|---|---|
| lane MOSFETs | 6366 | 5002 |
| lane ngspice peak program size | 5206 MB | 4132 MB |
| lane transient CPU | 968 s | 1211 s |
| lane set-up (expand and parse) | 134 s | 175 s |
| lane transient iterations, time points | 39324, 8847 | 46105, 8872 |
| whole bench CPU | 1108 s | 1518 s |

Memory fell by a fifth, as the MOSFET count did. The CPU figures do not compare: set-up grew
while the netlist shrank and the block decks, unchanged but for the DQ path deck, took 350 s
against 133 s, so the second run shared the machine with heavier runs beside it. The iteration
count is the machine's own: the logic trained codes 82 / 123 / 166 on the new DQ path figures
against 80 / 121 / 161, and that lane took 17% more Newton iterations. Parked sections were
bypassed at rest, so removing them saves little device load; the gain is in memory and set-up.
