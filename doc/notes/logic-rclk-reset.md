# Receive FIFO reset in simulation

The receive path bench (`tests/rtl/rx_tb.sv`) first delivered no word at all. The FIFO's write
pointer stayed unknown, and so did everything read behind it.

Cause: the rclk flops reset asynchronously on `negedge rst_n`, because rclk is stopped during
reset. The bench started `rst_n` low at time 0, which is no edge in Icarus, and rclk gave no edge
either, so the reset branch never ran. In silicon the level resets the flops, so this is a
simulation hazard only.

Fix: benches drive `rst_n` high and then low. The datasheet's register map states it, and the
reset bench starts `rst_n` unknown and then low, which is an edge.
