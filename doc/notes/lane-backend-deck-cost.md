# Cost of the phase generator and sampler deck

The first deck that measures the phase generator's delays and the samplers' decision point ran the
phase generator, the eight samplers and the deser cell, with the data drifting 2.5 ps a UI against
the strobe over 208 UI. At tt it cost 212 CPU s, more than all the block measurements of a corner
may cost together. Its 10405 time points were set by the edges of the samplers and deser, not by
the step ceiling, and deser held 426 of its 851 transistors.

Fix: deser's clock buffer inverters (0.5/1 um) and wire on the phases it takes, and 13 fF on each
sampler output, stand in for the deser cell, and the data drifts 5 ps a UI over 104 UI, still one
whole UI. The deck then costs 17 to 24 CPU s. At tt the data samplers' lag moved from 13.5 to
2.7 ps (clock delay 333 to 339 ps, decision point 24 to 29 ps), within the 5 ps resolution of the
drift and the deser load difference; the lane placed with it makes no error at tt.
