# Model bench: a negative CPU figure

The model bench first printed `python_cpu_s` as its own and its children's CPU less ngspice's own
timers. At tt on commit 11c082b that gave -32 s, because ngspice's timers and the kernel's
accounting of the child processes do not count the same time.

Fix: the model and lane benches print `total_cpu_s`, the bench process and every child it waited
for (case workers, Icarus and ngspice) from `getrusage`, with no subtraction; ngspice's own
figure stays in `cpu_s`. In CI's run of e821839 the model bench gave 483 to 533 s in all against
440 to 489 s of ngspice.
