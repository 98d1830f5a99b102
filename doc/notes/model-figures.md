# Block figures of the bit-by-bit model

The model (`model/`) takes its figures from short decks of the sub-blocks, run at the corner by
the bench that runs the model (`model/decks.py`, `python3 -m model.figures --corner CORNER`).
The drift points run in the same ngspice session as the corner: `option temp` and `alter` of every
supply and code source change the environment without setting the kit's devices up again. On a
kit NMOS at 1.8 V and 0.6 V of gate drive, `option temp=105` gave the same current to the last
printed digit as a header with `.temp 105`. The sdl deck fails unless its drift points move the
line the way they must (slower at the lower supply, faster at the higher one, and moved by the
temperature point).

| Deck | What runs | Figures |
|---|---|---|
| `model_midswing` | txdrv, DQ line, odt at DC | pad levels, VREF |
| `model_link` | txdrv, both lines, pads, odt, rx; one high bit, long runs, PRBS7 | pulse responses, receiver delays, pad slopes |
| `model_sdl` | the sdl with its two parked sections cut to their input gate and first stage | tap-0 delay at 9 codes, taps 1 to 7 from the tap buffers, first edge, drift at codes 0 and 255 and tap 7 |
| `model_path` | txdrv, DQ line, rx, DQ sdl at code 32, phgen, 8 samplers, bench strobe sliding 24 ps a period | delay after the receiver by run length, phase errors, divider duty, decision points |
| `model_mpd` | the sdl's detector section alone, master sliding 2 ps a period | flip offsets of `mpd_r` and `mpd_f` |
| `model_phgen` | phgen and samplers, bench strobe and toggling data | clock and data-copy delay at the drift points |
| `model_link_drift` | the link of `model_link` with VDDQ and VREF stepping with VDD, at the corner and each drift point | shifts of the DQ and DQS pad crossings, the receiver delay and the pad levels from the corner's |

deser's window and its output delays are typed in from the project's `deser.sp` runs and marked
provisional in each figures file (the window is tt's, −50 to 675 ps, at every corner; bisected at
ss_cold it is −50.6 to 741.25 ps and at ss_hot −80 to 729.5 ps, which hold it, and ff_hot is not bisected), as are the samplers' decision points at the drift points, which
are held at the corner's.

## Failures met on the way

- A 50 ps step ceiling in the sdl deck moved the tap-0 delays by 20 to 77 ps at tt against the
  lane's 20 ps (3.146 against 3.124 ns at code 0, 4.702 against 4.625 ns at code 255), with 808
  rejected time points. The deck keeps the lane's 20 ps.
- With its bench strobe sliding 4 ps a period, the DQ path deck never brought a decision near an
  eye edge, and every offset from -250 to +75 ps fit the decisions. Sliding 24 ps a period over
  48 bits crosses more than a UI, and the decisions fix the point to 24 ps at tt (48 ps after
  the clock edge). Half that span is kept as the aperture, an upper bound.
- The phase generator's delays are read as the first crossing after an input edge, so they are
  known modulo one UI. At ss_cold the clock delay sits near one UI, one phase read a UI short at
  1.71 V and not at 1.80 V, and the clock path seemed to move 446 ps. The drift deck now folds
  each change into half a UI either way.
- The sdl deck's temperature check took the move of the full code only. At ss_cold the full
  code moves 13 ps of 6.6 ns at 105 C while code 0 moves 256 ps, so the check now takes the larger
  of the two.
- Superposed pulse responses place the pad's falling crossings up to 14 ps early at tt against
  the simulated pad, since the N-over-N driver's falling edge is not the rising one turned over.
  Separate rising and falling step responses did worse (errors growing along the burst, since
  their 8 UI windows do not settle). The deck fails above 25 ps and keeps the figure in `checks`.

## CPU

ngspice's own timers at tt: 376 s (link 15, sdl 175, DQ path 150, detectors 7, phase generator
drift 28), ss_cold 396 s, with the figures of another corner running beside them. The sdl and
the DQ path decks are most of it: the cut sdl still loads some 820 MOSFETs at every time point,
and each of its 15 transients runs the edge through 4 to 7 ns. The bench's 5 CPU minutes a
corner are not met by the decks alone.

## First bench runs

`signoff sim signoff/outdriftslice.toml model --corner tt` on commit ce66ee3, schematic, with
the logic trained on the model by `outdrift.train` (tap 0, data 80, edge 121, master 161):
drift_margin 0.359 UI (the 1.80 to 1.71 V step with its 100 ns edge; ramps 0.389 both ways,
the step up 0.383, the instant steps 0.383 and 0.337, reported only), idle_burst 0 errors in
256 bits, margin to 1e-12 0.33 UI with 2 ps of clock jitter, 2 mV of pad noise and the samplers'
aperture bound (7.5 ps in all), model eyes 0.923 UI at the receiver output and 0.914 UI at the
samplers. ngspice took 454 CPU s and the cases and training 140 s, against the 300 s line. On
commit 120d438, before the logic bench searched the detectors' flips as periodic, training put
the strobe on tap 3 at data 91 and drift_margin was 0.275 UI.

`signoff sim ... model --corner ss_cold` on commits ebf63b1 and 40728e1 (the logic bench's periodic flip
search merged) trained to tap 5, data 108, edge 130, master 153. The ramps keep 0.324 and 0.326
UI, but the supply steps do not: 0.070 UI on the step up and 0.0005 UI with 19 errors on the step
down, so drift_margin misses at ss_cold. The strobe then carries tap 5 and 76 codes more than the
DQ line, about 1.8 ns of unmatched delay, which the 5% step moves by about 300 ps within its
100 ns edge while the loop follows at one code (10.6 ps) a word. The architecture's budget
assumes about 200 ps of unmatched offset; with the model's own centre codes (tap 0, data 58,
about 280 ps) the same cases keep 0.341 and 0.293 UI. The sweep's choice of tap and code is the
lever, not the model. ngspice took 435 and 406 CPU s and the cases and training 133 and 130 s.

The fault `tests/faults/model_phgen_copy.patch` (the data copy's output drivers at 0.42/0.84 um),
applied to a copy of commit ebf63b1 and run with `signoff sim ... model --corner tt`, closes the
model's samplers' eye from 0.914 to 0.544 UI and takes drift_margin from 0.275 to 0.0004 UI, so
the row fails; idle_burst still passes.

In CI's run of commit e821839 the same fault, planted by signoff at the four corners, gave
drift_margin 0.113 UI at tt and 0.230 UI at ff_hot, and at ss_cold and ss_hot the model bench
stopped: the slow data copy lost crossings, and the DQ path deck's 22 pad crossings gave 20 and 14
receiver crossings. signoff counts a bench that stops as an error, not as a row gone from pass to
fail, so the fault failed its check and is left out of the configuration; `signoff/pending` keeps
`fault_model_row`.
