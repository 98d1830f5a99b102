# Tracking loop: integrator hunt at ss_cold

With the integrator added whole into the phase (TRACK_KI = 1, limit 256), a word of 8 to 16
votes moves the integrator by as much as the proportional path and it winds up on the fraction
left after each step. In the logic bench's `steady_spread_ss_cold` case, 2373 strobe words of
steady traffic on the ss_cold figures, the data code ran over 21 to 26, 27.0 ps off its mean at
the peak against the 15 ps of dither in the budget.

Fix: the integrator enters the phase shifted right by TRACK_INTEG_SHIFT = 2 (an arithmetic
shift, so negative values floor). Its limit of 256 then gives at most 64/1024 of a code a word
of drift slew, far above what the 1 ms temperature ramp asks. The same case gave 23 to 24, 5.9 ps
peak, and the step case at ss_cold came within 1.5 codes of a straight move of the data code
against 3.8 before. `model.loop.Tracker` and the unit bench's reference follow.
