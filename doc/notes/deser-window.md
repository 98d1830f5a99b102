# deser's window for the edge clocks

deser was said to hand out correct bytes only with the edge clocks 0.1 to 1.1 UI after the data
clocks, read from the netlist. The window was measured with the deser deck (`benches/blocks/deser.sp`),
which runs the phase generator, the eight samplers and deser as transistors through both bursts
(40 bits, 152 known samples, 11 rclk rises, schematic). Its edge strobe runs `edge_offset` after the
data strobe (250 ps by default), and the edge samplers' inputs move with it. A run passes when
every known sample is right, every bit comes out in order and rtog moves on every rclk rise and
nowhere else. `python -m outdrift.deserwin --corner CORNER` bisects both ends from 250 ps, one run
folder a run under `build/deserwin/CORNER/`. The edge clocks follow the edge strobe within 2 ps
(cke3 after ckd3, printed by the deck).

## What sets each end

Every timing margin inside deser that involves an edge sample moves one for one with the offset;
the data side stays put (checked at tt against the runs at 10 and 585 ps).

Lower end: s5, the sample of `cke1`, goes straight into the frame register on `ckd1`, and its next
sample must not reach the register before the clock. At 250 ps it changes 274 ps after the
register's clock at tt, 271 at ss_cold, 293 at ss_hot. This is the nearest of the edge samples'
hold margins; the holding latch on `ckd0` (s4, 331 ps) and the `cke3` latch's output into the
register (425 ps) come later.

Upper end: the holding latch for s0 closes on the rise of `cke3`, and s0 takes the next frame's
sample 370 ps after that at tt (398 at ss_cold, 418 at ss_hot). Moved later than that, the latch is
still open when s0 changes and passes the next frame's sample. The last edge sample (s7) still has
719 ps to its frame register at 250 ps, so it is not the limit.

Both paths keep working past a zero margin, because the register and the latch close a little
after their clocks cross mid-supply. At tt the register still took the old s5 with the new one
arriving 21 ps before its clock (offset −50 ps), and the latch still held the old s0 with the new
one arriving 34 ps before it closed (offset 660 ps), and more at 675 ps. At −55 ps the run failed on s5 alone: three
edge samples wrong (`re5` on rise 4, `re1` on rises 6 and 10), every data bit right. At 682.5 ps it
failed on s0 alone (`rd4` on rises 2 and 9, `rd0` on rises 4 and 5).

## Ends

| Corner | lower end (ps, UI) | upper end (ps, UI) | runs |
|---|---|---|---|
| tt | −50 (−0.10), −55 fails | 675 (1.35), 682.5 fails | 20 |
| ss_cold | −50.625 (−0.10), −53.75 fails | 741.25 (1.48), 745 fails | 12 |
| ss_hot | −80 (−0.16), −85 fails | 729.5 (1.46), 733.4 fails | 17 (faster build) |
| ff_hot | not bisected | not bisected | 1 (at 250 ps, passes) |

The window at tt is about 0.1 UI wider below and 0.2 UI wider above than the netlist reading gave:
−0.10 to 1.35 UI. The lower end at tt is found to 5 ps, the upper end to 7.5 ps (the run at
678.75 ps was stopped unfinished; a run takes about 8 minutes here). The other corners were run only at
the 250 ps start point. Their margins at 250 ps, which the ends follow one for one:

| Margin at 250 ps (ps) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| s5 after the frame register's clock (lower end) | 274 | 271 | 293 | 276 |
| s0 after the `cke3` latch closes (upper end) | 370 | 398 | 418 | 352 |

With the same overrun past zero as at tt (26 ps below, 55 ps above), the lower end
would sit near −45 ps at ss_cold and −70
ps at ss_hot and −50 ps at ff_hot, and the upper end above 700 ps at ss_cold, 720 ps at ss_hot
and 655 ps at ff_hot. These are estimates, not runs. At tt the edge code, N/2 (about 250 ps) above
the data code, keeps 300 ps to the lower end and 425 ps to the upper one.

## Runs

At tt, `build/venv/bin/python -m outdrift.deserwin --corner tt --low 30 -10 --high 565 605`,
stopped after two rounds, then `--low -5 -25 --high 600 630`, stopped during its run at 678.75 ps. Its 250 ps run is
the deck's plain run (`outdrift.run_block`) with the same inputs, read again by the driver. Offsets
run at tt (ps): 250, 10, 0, −15, −20, −25, −35, −40, −45, −50 pass, −55 fails; 585, 595, 615,
622.5, 626.25, 630, 645, 652.5, 656.25, 660, 675 pass, 682.5 fails. The 250 ps runs at ss_cold, ss_hot and
ff_hot are `deserwin.run` calls into the driver's folders. Deck `benches/blocks/deser.sp` with the
route table's loads, schematic, both bursts at every run.

At ss_cold, `FARM_NGSPICE=1 python3 -m outdrift.deserwin --corner ss_cold --jobs 1 --low -35 -60
--high 685 715` (faster ngspice build, schematic, one run at a time). Offsets run (ps): 250,
−47.5, −50.625 pass, −53.75 fails; 700, 707.5, 711.25, 715, 730, 737.5, 741.25 pass, 745 fails.
The lower end sits where tt's does, 26 ps past its zero margin as estimated. The upper end came 93
ps past its zero margin, not 55 as at tt, so the estimate of 700 ps was 41 ps short: the overrun
past zero does not carry over from tt, and the other corners' estimates above are not to be
relied on.
