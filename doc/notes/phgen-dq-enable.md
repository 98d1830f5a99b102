# Data output of the phase generator held through the preamble

The first lane run at tt gave 5 errors in 131 bits, all in the first six data bits. The data copy
of the phase generator used the clock output stage, whose enable latch is set only once its input
has been high after reset. dqb therefore stayed low until the first '1' of the burst, the samplers
saw dq and dqb both low through the preamble, and they decided at random.

Fix: the data copy has its own output stage, `phgen_dqout`, with the enable held on and a gate load
in place of the unused enable input, so its delay still matches the clock path. The next run at tt
gave 0 errors in 131 bits.
