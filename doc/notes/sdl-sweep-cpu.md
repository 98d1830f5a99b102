# CPU of the sdl code sweep

The architecture gives `sdl_sweep` 12 CPU minutes a corner. CI measured 24 for the deck before,
with all three sections running, in its run of b744661, and the sweep ran 47 to 50 minutes of wall
time with four at once in its run of b081be5.

## How it is measured

`cpu_s` is printed by `outdrift.sweep` from the run log: ngspice's analysis time of both pilots
and the sweep, plus its netlist expansion and parsing. All runs below are
`signoff sim signoff/outdriftslice.toml sdl_sweep --corner CORNER` on copies of the worktree,
schematic, on this 8-core machine with three sweeps at once and other benches of other worktrees
beside them (load average about 5). Contention inflates every CPU second here, as four runs at
once do in CI, so the figures compare with each other and not with CI's.

The reference, and the deck as committed, is the repaired deck with the old run lengths: a 10 ps ceiling, 12 ns pilots, 9 ns
from the sweep's last edge to the first tap segment, 9 ns segments of 3 pulses, 4 ns more before
the lines turn off, and 6 ns after the last segment (418 ns of sweep transient). The cut deck has
8 and 10.5 ns pilots, no idle gap before the first segment, 6.5 ns segments of 3 pulses, 5.5 ns
more before the lines turn off and 4.5 ns after the last segment (371.5 ns). Both park the master.

## Levers

| Lever | Runs | CPU | Steps against the 10 ps reference |
|---|---|---|---|
| master parked, `en_m` low and its lines held low | every run below | not measured apart | |
| ceiling 20 ps instead of 10 ps | pilots and the first 60 ns of the sweep, tt, outside signoff (56 edges a section) | sweep 432 against 297 s, 7677 against 4860 time points | delays moved by 30 to 34 ps and single fine steps by up to 6.4 ps. Rejected |
| shorter pilots and tap segments | reference against cut deck at ss_cold | 2967 against 2503 s | codes 249 to 255 moved by up to 0.22 ps, the coarse gaps by up to 0.88 ps and the coarse steps by up to 1.02 ps. Rejected |

Codes 0 to 248 of the cut deck read exactly as in the reference. Its first tap segment starts
while the last codes' edges are still in the line, which moves codes 249 to 255, and its shorter
segments move the taps. The deck went back to the reference lengths.

## What costs the time

In the reference at tt the sweep's transient took 50240 time points, 8.3 ps apart on average, so
the 10 ps ceiling binds almost everywhere. Each took 3.9 Newton iterations of about 15 ms, two
thirds of it device load. The 263 ns that step the codes cost about 1860 s of the 2955 s before
any tap is run, so the code steps alone are two and a half times the budget at this load. The
ceiling is the lever that would close it, and it moves single steps by ps. The parked master is
still loaded at every iteration, since the cell keeps its devices. The deck keeps the 0.1 ps check, the
10 ps ceiling and the reference lengths, and the sweep misses its 12 minutes: 3130 s at tt and
2967 s at ss_cold here, 52 and 49 minutes.

## Figures

| Corner | deck | CPU (s) | wall (s) | time points |
|---|---|---|---|---|
| tt | reference (as committed) | 3130 | 3202 | 50240 |
| ss_cold | reference (as committed) | 2967 | 3032 | 50003 |
| ss_cold | cut | 2503 | 2565 | 45354 |
| ss_hot | cut | 2622 | 2693 | 45526 |
| ff_hot | cut | 2543 | 2610 | 45634 |

The reference was not run at ss_hot and ff_hot outside CI. The cut deck's run at tt was stopped
from outside during its transient, by a clean-up of other runs on the machine, so tt has no cut
figure.
