# Lane run stopped before deser's last read at ss_hot

The lane run stops a fixed drain time after the last strobe byte leaves the serialiser inputs, plus
the strobe line's delay at its placed codes. With 3.5 ns, set from the tt run, the ss_hot run
failed: rclk fell 18 times of the 19 that 152 strobe edges give, the data clocks were still
running at the stop (88.84 ns), and the 19th fall was due at 88.86 ns.

Cause: outside the strobe line, the path from the serialiser inputs to rclk's last fall took
2.2 ns at tt and 2.1 ns at ff_hot but 3.5 ns at ss_hot, where transmit, receive and phase
generator are slower; ckd0's first edge came 2.2 ns later than at tt, of which the strobe line
gives 1.0 ns. At ss_cold it took 1.4 ns only because the dividers had started on early edges at
8.9 ns, before the preamble arrived, which moved rclk by half its 4 ns period.

Fix: a 5.5 ns drain, two more nanoseconds of transient at every corner. The bench still fails
when rclk falls fewer times than the strobe edges give and was still running near the stop.
