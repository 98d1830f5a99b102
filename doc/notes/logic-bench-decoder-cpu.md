# Logic bench: CPU of the thermometer decode in Icarus

The registered decode of each fine code (`dqslice_therm`) builds its 255 lines in a loop of
`code >= k` compares. Icarus evaluates that loop on every code change, and the master code changes
up to four times a word. One training through the first cut of the logic, on a hand-made set of
figures before the committed ones existed, cost 26 CPU s, and 14 CPU s with the same decode
written as `(1 << code) - 1` in a scratch copy; the lines are the same bit for bit.

On the committed figures a training costs 30 CPU s at tt (9073 words), 14 at ff_hot (5448) and
36 at ss_cold (11334), and the whole bench with its reset test 222 CPU s (111 s of wall time,
three simulations at once), inside the 5-minute line with little room.

Fix: the decode is now written in the shift form. The decode's unit bench (one line a step over
every code) and the lint test pass on it, and the whole logic bench with its reset test took
169 CPU s (83 s of wall time, 21 cases, failures 0) in a run of `python3 -m outdrift.logicbench`
on the shift form.
