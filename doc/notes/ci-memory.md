# Memory of the lane runs in CI

One lane run holds 4.9 GB in ngspice. The kit's transistors are subcircuits whose model cards
depend on each instance's parameters, so every one of the lane's 5864 MOSFETs carries its own copy
of its model bins, about 0.8 MB each (a deck of 1000 minimum NMOS devices takes 0.8 GB). With
signoff's default of one bench per core, eight runs at once (four lanes and four sweeps at 2.2 GB)
would need about 29 GB on a 24 GB machine.

Fix: `.ci/run` gives signoff one bench slot per 5 GB of memory, at most one per core: four on this
machine, which holds the four lanes at once.

Later: the bench count comes from measured peaks. Every bench prints `peak_mb`, and
`signoff/peaks` keeps the largest of one run of each bench on the stock build with the run that
measured it; `outdrift.peaks` gives signoff as many runs of the largest as fit in nine tenths of
memory, at most one per core. With the lane at 5380 MB (3 ns window of its tt deck on 008eace, and
the bench process), the model bench at 2560 MB and the sweep at 1750 MB, that is still four on
this machine; the lane sets it, and a smaller lane raises it.
