# Stray byte from the transmitter at power-up

The first lane run with the repaired receiver printed a samplers' eye of 0 UI at ss_cold, with 0
errors and a crossing spread of 104 ps. The serialisers' registers take any state at the operating
point, so once the clocks start the transmitter sends about one byte of stray bits, which leaves the
DQ pad at about 4.5 ns and reaches dq and dqb at about 10 ns at ss_cold. The samplers' eye window
was placed from the first rising crossing after the preamble left the bench, which was that stray
pulse. The same pulse on DQS reached the phase generator at 8.9 ns, after its reset had been
released at 4 ns, so the dividers could start on it.

Fix: the phase generator's reset is released 1.5 ns before the preamble reaches the dividers,
after the stray pulse has passed, and every eye window opens a nanosecond before the preamble
reaches the point it measures (the samplers' window after the DQ line's and the phase generator's
data delays). The ss_cold lane then gave 0.812 UI at the samplers.
