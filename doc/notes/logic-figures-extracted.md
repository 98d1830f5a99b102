# The logic bench's figures files on the extracted delay lines

The logic bench (`python3 -m outdrift.logicbench`, bench `logic`) closes its loops around the
model on three committed figures files, `tests/cases/figures_{tt,ss_cold,ff_hot}.json`, last
written on ce66ee3 from the schematics of that commit, before the delay lines were drawn and lost
their estimated wire loads. `make figures` had stopped at once since then: the models
configuration names both lines as drawn, and `model.figures` refuses a delay line that comes as
its schematic.

`make figures` now takes the drawn lines from Magic's extraction (`make extracted`,
`build/extracted/lines.spice`) through `python3 -m model.figures --netlist`, as `make
model-long` does. With the code of b2eff32 on the cells of fdf49dd it wrote the three files (FARM_NGSPICE=1, outside CI). Their
receiver figures moved little against the committed ones (the pad-to-output delay by −1.5 to −1.6 ps at tt,
−0.3 to −0.7 ps at ss_cold and −3.0 to −4.2 ps at ff_hot, the pad slews by under 0.2%), but the strobe line's
delay at tap 0 rose by 0.6 to 1.0 ns and the master detector's flip points became those of the
extraction (`mpd_r` −28.4, +5.9 and −19.7 ps at tt, ss_cold and ff_hot against −16.7, −28.4 and
−9.4 ps).

On those files `signoff sim signoff/outdriftslice.toml logic` gave 8 misses in 36 cases (the
committed files give none): `retrain_idle_tt` and `retrain_idle_ss_cold` (N 85 against 92.2 and
44 against 50.6), `train_wide_zone_ff_hot`, `train_overlap_zone_ff_hot` and
`train_wide_zone_ss_cold` (N 153, 155 and 42 against 170.8, 170.8 and 50.6),
`master_code_drift` (master minus data 72.5 against 76.8 codes per UI), `short_bursts_ramp_ss_cold`
(lock error up to 47.9 ps against 20) and `one_word_bursts_extremes` (one word missing at bit
offset 17). Seven of them are about where the master locks, which the detector's flip points on
the extraction move (pending `mpd_flip_points`); the lost word has not been traced.

Cause: the committed figures describe delay lines that no longer exist, and the detector flop on
the extraction flips further from one UI than the logic bench's cases allow.

Fix: not made. The committed files stay as they are, so the logic bench still runs on the
schematic figures of ce66ee3, and the regeneration stands in `signoff/pending` as
`logic_figures` until the detector's flip points are repaired or the cases are reviewed against
the extraction.
