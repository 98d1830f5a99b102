# Sampler at low common mode

The NMOS-input StrongARM does not resolve a 50 mV difference at 0.5 to 0.6 V common mode at
ss_cold, and fails at 0.5 V at tt. Its pair and tail in series run out of gate drive there. Widening
the pair from 1.5 to 4 um did not help.

In the lane the samplers see the full-swing complementary dq and dqb from the phase generator, so
the lane does not depend on that range. The fix, a PMOS StrongARM in parallel feeding the same latch,
is not built.
