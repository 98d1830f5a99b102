# Energy part sources and the ss_cold lane's Newton iterations

The lane first gave each energy part its rails through zero-volt sources in series with the
lane's `vip` and `viq`. In `.ci/run` on a fresh clone of bd502c0 the lanes at tt, ss_hot and
ff_hot cost 828 to 972 CPU s on the stock ngspice build, but the ss_cold lane ran past 64 CPU
minutes. Its deck rerun alone on the faster build took 15 730 time points and 315 750 Newton
iterations (1444 s), where the tt lane of the same run took 8890 and 45 054.

Cut to its first 40 ns and run on the faster build (the same deck, `.spiceinit` in place):

| Deck | Time points | Iterations | Analysis CPU (s) |
|---|---|---|---|
| as generated, zero-volt part sources in series with `vip` | 4871 | 67 834 | 307 |
| part sources removed, every part on `vip` | 3492 | 15 552 | 75 |
| each part from its own source at the rail's value | 3504 | 15 577 | 78 |

The circuit is the same in all three, so the series sources were the cause; why they hurt the
solver at ss_cold alone was not traced.

Fix: each part's rail comes from its own source at `{vdd}` or `{vddq}`, and the part's power is
−V·I of that source, as for `vip`. `vip` and `viq` now carry only the bench loads outside every
part, and the row's energy is their energy plus the parts'.
