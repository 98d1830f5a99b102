# Lane run stopped before deser's last read at ss_hot

The lane run stops a fixed drain time after the last strobe byte leaves the serialiser inputs, plus
the strobe line's delay at its placed codes. With 3.5 ns, set from the tt run, the ss_hot run
failed: rclk fell 18 times of the 19 that 152 strobe edges give, and the 19th fall was due at
88.86 ns, after the stop at 88.84 ns.

Cause: outside the strobe line, the path from the serialiser to rclk's last fall took 2.2 ns at
tt, 2.1 ns at ff_hot and 1.4 ns at ss_cold, but 3.5 ns at ss_hot. Transmit, receive and phase
generator are slower there, and the dividers started rclk on the other of its two phases, which
alone moves every rclk fall by half its 4 ns period.

Fix: a 5.5 ns drain, two more nanoseconds of transient at every corner. The bench still fails
when rclk falls fewer times than the strobe edges give and was still running near the stop.
