# Deser deck read a good zero as a failed read

The deser deck marks a read that fails with -1 and first took any read below 0 V as failed. At
ss_cold one output read -50 pV, a correct zero, and the deck counted it as a wrong sample. A read
now counts as failed only below -0.5 V.

The first version also measured the rclk-to-output delay of every output on every rise, and ngspice
reported an error for each output that did not switch. The deck now measures only the outputs that
the expected words switch, and rtog on every rise.
