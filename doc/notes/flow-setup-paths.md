# Flow: the routed logic misses setup in three paths

The slice logic through the stock OpenROAD flow on sky130hd (`flow/`, bench `flow`) routes with
no violation and meets hold at both corners (+0.068 ns worst, fast corner), but misses setup by
28.4 ns at the slow corner (ss, -40 C, 1.60 V) and by 3.6 ns at the fast one (ff, -40 C, 1.95 V).
Worst slack of each path group on the routed design with the final report's parasitics
(`reports/.../6_corner_figures.rpt` of one run of `flow/run.sh` on 4 cores):

| Group | Budget | Slow corner | Fast corner |
|---|---|---|---|
| clk_word | 16 ns | -28.40 | +0.49 |
| clk250 | 4 ns | -25.03 | -3.64 |
| rclk (deser inputs to the FIFO, falling edge) | 2 ns less 0.55 ns | -2.18 | +0.42 |
| FIFO crossing, rclk to clk250 (bound) | 4 ns | +0.56 | +3.19 |
| asynchronous (recovery) | | +1.45 | +3.14 |

No constraint was wrong in these paths, so none was changed:

- clk_word: `rx_word` through the Alexander detector (`dqslice_phase_detector.sv`) and the
  tracking loop's proportional and integral update into `u_track.phase`: 44.0 ns from the
  register's clock pin at the slow corner, in one word cycle. The loop closes once a word, so the word is its whole budget.
- clk250: `u_train.per_ui` and `data_code` (clk_word) through the master loop's clamp bounds
  (`data_code + per_ui + per_ui/2`, a 10-bit ripple of maj3 cells), the step decision, `master_next`
  and the thermometer decode into `u_therm_m.therm`: 28.3 ns at the slow corner against 4 ns.
  clk_word rises with every fourth clk250 rise, and the master loop reads the new data code on the
  first clk250 edge after it changes, so one clk250 cycle is the true budget. The decode
  `(1 << code) - 1` in `dqslice_therm.sv` maps to a 255-stage borrow chain (`u_therm_m.ones[12]`,
  `[15]`, `[33]` ... `[213]` on the path, about 14 ns of it). On its own, mapped by Yosys and ABC on
  the typical library and timed at the slow corner with an ideal input, that form takes 21.7 ns
  where one compare a line (`lines[k] = code > k`) takes 5.1 ns with fewer cells (610 against 811).
- rclk: `rx_tog` through `fresh`, the write-pointer decode and the memory's write enables into
  `u_fifo.mem`, 3.8 ns at the slow corner after deser's 0.55 ns, in the half cycle to rclk's fall.

The two synchronous trees also differ: clk_word's reaches its registers 1.63 ns after the port,
clk250's 1.29 ns, which costs the clk_word to clk250 paths 0.34 ns more.

Fixes, for the logic's owner, not made here: decode each thermometer line by a compare; step the
master's thermometer register as a shift (line k takes line k-1 on a step up and line k+1 on a
step down), so that the clk250 path ends at the step decision; register the clamp bounds on the
word clock, where data_code and per_ui change; pipeline the detector's vote sum before the
tracking loop; and register deser's bytes
on rclk's fall before the FIFO decides whether they are new.
