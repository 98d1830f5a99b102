# Logic bench: CPU of the thermometer decode in Icarus

The registered decode of each fine code (`dqslice_therm`) builds its 255 lines in a loop of
`code >= k` compares. Icarus evaluates that loop on every code change, and the edge and master
codes change up to four times a word in the sweep. One training on tt figures cost 26 CPU s, 14 CPU
s with the same decode written as a shift `(1 << code) - 1`; the logic is the same bit for bit.
We run the bench on the logic as it stands. The whole bench with its reset test came to about 230
CPU s on the first figures, inside the 5-minute line but with little room.
