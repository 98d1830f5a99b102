# Strobe delay line first cut

- The fine sections came up unpowered, every node at 0 V. ngspice read a net named `vdd` near the
  end of the very long call of `sdl_fine` as the subcircuit's parameter. The supplies now come
  before the 255 thermometer pins in `sdl_fine`'s pin order, and the lane names its supply `vdd_ip`.
- Tap edges were 250 ps and slower, because the whole pass-gate tree hung on the selected tap. An
  inverter after each of the first two levels of the tree fixed it.
- Coarse steps alternated between 145 and 220 ps, because a selected pass gate loads its tap more
  than an idle one. Each tap now has its own buffer.
- The coarse cells paired a long-channel inverter with a short one, which gave rise-fall skew and
  duty loss. Each cell is now two equal inverters, with a small capacitor balancing the inner node
  against the tap load.
- At ss_cold with codes 254 and 255 the strobe died in the fine chain, because the low pulse
  shrank at every stage with the usual P/N ratio. The chain now has 24 stages, not 16, with a
  4.5 um PMOS and a higher P/N ratio in the buffers.
- At ss_cold the block deck lost one period while the off units' floating plates settled after
  start-up. The stimulus now opens with one slow cycle, and delays are measured from 6 ns on.

The rise-fall difference is still 65 ps at ss_cold and 39 ps at ss_hot, and the fine span at
ff_hot is 715 ps against about 750 ps.
