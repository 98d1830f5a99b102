# Code sweep gave no value at ss_hot

In the CI run of the final strobe delay line, `sdl_sweep` at ss_hot measured every fine code (the
largest step 12.9 ps), but in the tap part the master output showed fewer rising edges than the
sweep's schedule expects: `meas tran m_r when v(xsdl.outm)=... rise=283` found nothing, so the run
gave no value and row delay_step failed there. The same deck passed at tt, ss_cold and ff_hot. The
range also read 12.8 ns and the rise-fall difference 273 ps at ss_hot, both from edges paired a
period apart after the missing one.

Cause: not traced yet. In the tap part the run's log pairs the master's edges with input edges
4.1 to 6.4 ns earlier up to tap 4 and then 14.9 and 16.1 ns earlier, so the master lost pulses
near one tap change while the data and edge outputs kept every pulse. The pulses of a tap step
have passed the selector about 5.7 ns after the step starts at ss_hot, well inside its 9 ns, so a
cut at the selector is not the obvious cause; a pulse dying in the master's fully loaded chain at
ss_hot, or a pairing that the pilot schedule gets wrong there, are not excluded. The lane never
changes a tap while the strobe runs and keeps its master near code 157. The next step is the ss_hot
sweep with the master's output and its chain's last nodes saved around taps 4 to 7. Row delay_step and the circuit fault stand in
`signoff/pending` until the run measures every edge.
