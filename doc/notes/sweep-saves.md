# The sweep kept every node

The sweep deck gave its `.save` list once before its control loop, and each pilot and the sweep
start with `reset`, which drops that list, so every run kept every node of the line: 7628 vectors
instead of the 4 that the sweep writes, and past 4 GB of memory (design review, V1).

Fix: the pilots give their list again after each `reset` (`save $pilotvecs`) and the sweep gives
its four vectors after its own; `benches/blocks/sdl.sp`, which gave no list at all, saves only
what each of its loops measures. A small RC deck shows the rule: `save` before two `reset` runs
kept every node in both, `save` after each `reset` kept only the list.

Check: `signoff sim signoff/outdriftslice.toml sdl_sweep --corner tt` on the old deck and on the
new one, side by side on the faster ngspice build, commit 978bab0 and its change: the three
waveform files the post script reads are byte for byte the same, so every printed figure and
every code's step are too. ngspice's program size fell from 4259 to 116 MB (peak resident size
4337 to 113 MB), its CPU from 799 to 601 s and the wall time from 14.0 to 10.1 minutes.

`benches/blocks/sdl.sp` by `python3 -m outdrift.run_block benches/blocks/sdl.sp --corner tt`, old
and new deck on the same commits and build: all 136 printed lines the same to the last digit; peak
resident size 1942 to 113 MB, CPU 385 to 266 s.
