# Channel ladder fit

With only 200 ps of lumped line and a square-root-of-frequency resistance starting at 5 MHz, the
skin-effect inductance of one section exceeded the line's own inductance. The resistance now starts
flat at 4 ohm and turns up near 10 MHz, and the ladder is 250 ps long.

Forcing the impedance to 40 ohm at 1 GHz by cutting the external inductance left almost none at all
in so lossy a short line. Z0 is defined at high frequency, as usual. The line is about 48-8j ohm at
1 GHz.
