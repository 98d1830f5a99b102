# Duty distortion of the DQ path at ss_cold

In the training burst at ss_cold, the dq - dqb crossings at the samplers spread over 391 ps of the
500 ps UI (64 ps at tt, 188 ps at ss_hot). Rising crossings come about 100 ps early and falling ones
about 70 ps late, so ones are stretched by about 170 ps and zeros shortened. Both eye centres still
lie near the circular mean of the crossings plus half a UI, which is where the bench places the data
clocks, but the worst zero is open for only about 240 ps.

The block decks account for part of it: the receiver's rise-fall difference is 23 ps and the sdl's
34 to 65 ps at ss_cold. The rest has not been traced to a block yet. The fix belongs in the receive
path's rise-fall balance at the slow cold corner and is not made here.
