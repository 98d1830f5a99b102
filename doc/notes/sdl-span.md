# Fine span and step of the strobe delay line

With the off units shorted (sdl-off-plates.md) and the stage pull-up widened for the rise-fall
balance (sdl-duty.md), the fine span at ff_hot fell to about 410 ps with 1 µm units, against
about 750 ps wanted. Units of 1.27 µm gave 808 ps at ff_hot, but at ss_cold the delay then grew
faster than the code: 9.6 ps a code up to code 128 and about 17 ps a code above it. Each of the
24 nodes carried up to 11 units, so its edge was slow, and the delay of a stage grows more than
linearly with the load when its input edge is slow as well.

Fix: 32 stages, so a node carries at most 8 units. With the same units, the first-edge delay
at ss_cold is 3005, 4229 and 5503 ps at codes 0, 128 and 255 (9.6 and 10.0 ps a code in the two
halves), and the span at ff_hot is 797 ps. With the pull-up at 6.3 µm, sdl_sweep gives a span
of 783 ps at ff_hot (3.07 ps a code on average, 4.0 at most) and 2418 ps at ss_cold (9.48 on
average, 12.9 at most).
