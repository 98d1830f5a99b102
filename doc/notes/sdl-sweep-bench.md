# Pitfalls met while writing the sdl code sweep and quiet-spell decks

- A maximum time step of 50 ps made the strobe delay of the sdl 34 ps longer than with 5 ps at
  tt (2090 against 2056 ps to outd at code 0), and the rise-fall difference 2.3 ps larger; 10 ps
  was within 2.4 ps of 5 ps in delay and 0.1 ps in rise-fall, at 0.6 times the iterations. The
  decks that step codes use 10 ps.
- `alterparam t0 = $&first + 3e-9` set t0 to the first word only, 3 ns early, so every line of
  the sweep turned on three codes early and the last three steps read zero. The sum is now
  formed in a vector first.
- The quiet-spell deck kept every node of two sdl instances over 101 µs and was stopped for
  memory. Both decks now save only the nodes they measure.
- Output edge k pairs with input edge k only while no edge is lost and the run is long enough
  for the last one: at ss_cold and code 255 the delay is 5.4 ns, and a 10 ns run lost that
  edge's partner. The block deck runs 12 ns.
- At ss_cold the rising-edge steps alternated between about 5 and 13 ps above code 128, with
  one pair of 20.3 and −0.7 ps, while the falling-edge steps stayed within 7 to 11 ps. A unit
  that turns on while its node is high pulls the node down by about Cunit/Cnode of the supply,
  and at ss_cold with most units on the node has not recovered when the next edge arrives a
  quarter period later. The lines now turn on a third of a period before the edge.
  The steps at ss_cold are then 6.2 to 12.9 ps, but the sweep's rise-fall difference over the
  fine codes rose from −1 to 11 ps to 12 to 22 ps there: a line now turns on about 170 ps after
  the previous edge has crossed its node, while that edge may still be settling. The block deck,
  whose codes are static, is the better measure of the rise-fall difference at ss_cold.
