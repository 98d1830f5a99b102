# ngspice set-up time of the whole lane

The first lane runs spent minutes before the first time step. Expanding the kit's device
subcircuits grew with the square of their number: one sdl expanded in 14 s, two in 52 s, and the
whole lane (about 3200 MOSFETs and 1000 MIM units) took over 80 s of expansion and parsing.

Fix: every project run writes a `.spiceinit` with `set skywaterpdk` and `set ngbehavior=hsa`, and
the signoff configuration passes the same two lines through `[spice] init`. Two sdl instances then
expand in 4.5 s. An inverter, MIM and poly-resistor test deck gave the same delays to the last
printed digit with and without the settings.
