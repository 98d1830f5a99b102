# Logic bench: master detectors updated once a word

The first bench asked the model for `mpd_r` and `mpd_f` once a word at the word's codes. The master
loop steps one unit a clk250 cycle, so a reading four steps and a synchroniser old let the master
run through its lock point and back. On the link double it swung between 139 and 178 through the
alignment bursts, while the detectors in the sdl follow the master within a strobe period.

Fix: the bench top computes both levels from the master's thermometer lines at once, against two
flip codes that the bench finds on the model for the present tap, data code and environment (the
smallest master code at which each flop reads late). The flips are searched again only when those
change. With this the master settles within a few codes of the model's lock point.

The flip codes hold while DQS is idle, and so do the levels (the bench top stops following the
master then), which is the model's idle case for L11.
