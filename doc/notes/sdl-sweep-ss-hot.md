# Code sweep gave no value at ss_hot

In the CI run of the final strobe delay line, `sdl_sweep` at ss_hot measured every fine code (the
largest step 12.9 ps), but in the tap part the master output showed fewer rising edges than the
sweep's schedule expects: `meas tran m_r when v(xsdl.outm)=... rise=283` found nothing, so the run
gave no value and row delay_step failed there. The same deck passed at tt, ss_cold and ff_hot. The
range also read 12.8 ns and the rise-fall difference 273 ps at ss_hot, both from edges paired a
period apart after the missing one.

Cause: not traced yet. In the tap part the run's log pairs the master's edges with input edges
4.1 to 6.4 ns earlier up to tap 4 and then 14.9 and 16.1 ns earlier, so the master lost pulses
near one tap change while the data and edge outputs kept every pulse. At ss_hot the master's
delay at tap 7 and code 255 (about 7.1 ns) plus the three pulses of a tap step passes the 9 ns
tap step (`tseg`), so one likely cause is a tap change that reaches the selector while the last
pulses of the step before are still in the coarse chain; the lane never changes a tap while the
strobe runs and does not meet it. A longer tap step is the first thing to try, with the run at
ss_hot to confirm it. Row delay_step and the circuit fault stand in
`signoff/pending` until the run measures every edge.
