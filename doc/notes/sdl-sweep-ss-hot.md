# Code sweep gave no value at ss_hot

In the CI run of the final strobe delay line, `sdl_sweep` at ss_hot measured every fine code (the
largest step 12.9 ps), but in the tap part the master output showed fewer rising edges than the
sweep's schedule expects: `meas tran m_r when v(xsdl.outm)=... rise=283` found nothing, so the run
gave no value and row delay_step failed there. The same deck passed at tt, ss_cold and ff_hot. The
range also read 12.8 ns and the rise-fall difference 273 ps at ss_hot, both from edges paired a
period apart after the missing one.

Cause: not traced yet. The master section runs from the data tap at code 255 while the taps are
stepped; either it loses a pulse at one tap change at ss_hot, which the lane would not see (its
master sits at code 157 and its tap never changes), or the schedule that the pilot runs measure
leaves its last edge outside the run. Row delay_step and the circuit fault stand in
`signoff/pending` until the run measures every edge.
