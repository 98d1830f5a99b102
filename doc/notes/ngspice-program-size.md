# What "Maximum ngspice program size" measures

The benches print `peak_mb` from the line "Maximum ngspice program size" of ngspice's
`rusage all`. A 2 µs transient of an RC deck on either ngspice build printed 78.9 MB after the
analysis and 17.7 MB after `destroy all` in the same run, while the process's peak resident size
was 72 MB. The figure is the program's size at the moment of the `rusage` call, not a high-water
mark, and it counts address space rather than resident pages.

So a deck's `peak_mb` is read where its memory is largest: every deck of the project calls
`rusage all` right after its last analysis, while its vectors are still held, and a bench with
several reports takes the largest. A command bench also prints the peak resident size of its
largest child and of its own process (`children_maxrss_mb`, `maxrss_mb`), which are true
high-water marks.
