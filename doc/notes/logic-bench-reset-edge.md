# Logic bench: rclk-side flops never reset

The first logic bench held `rst_n` low from time zero. The receive FIFO's write side resets on the
falling edge of `rst_n` (rclk is stopped during reset, so it cannot use a clock edge), and a
register that starts at 0 in Icarus has no falling edge. Its write pointer stayed unknown, no byte
ever reached the gearbox, no word was valid and every training ran into the 40000-word time-out.

Fix: the bench raises `rst_n` first and pulls it low 100 ps later, as a power-on reset does. The
rtl reset test already drives it that way, so the logic itself was never at fault.
