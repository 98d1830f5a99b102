# Model: lag and dither of the loops against the sampling-point budget

The model bench prints the loops' errors from their own state after every chunk of three words:
where the data samples sit from the middle of the eye (mean sample phase less mean crossing
phase less half a UI) and how far the master sits from one UI after the data section, both at the
environment of the moment. A step case prints the largest distance of each from its mean over
the 500 words before the step (`step_down_lag_ps`, `step_down_master_lag_ps`), the data lag over
a running mean of eight chunks (`step_down_lag_smoothed_ps`, without the code's word-to-word
dither), and the data code's spread over its last 300 words (`step_down_end_code_spread`). A
steady case of 6000 words at the corner's own temperature and supply prints the data and master
codes' spread after 1000 words (`steady_code_spread`, `steady_dither_ps`).

On `signoff sim ... model` at ss_cold (fast ngspice build, schematic figures):

| Figure | Step up (1.71 to 1.80 V) | Step down | Budget |
|---|---|---|---|
| data sampling point, largest distance from settled | 40.2 ps | 32.6 ps | 25 ps (lag) |
| the same over a running mean of 8 chunks | 36.1 ps | 30.5 ps | 25 ps |
| master from one UI, largest distance from settled | 16.4 ps | 10.4 ps | 10 ps |
| data code spread, last 300 words | 6 codes (56 ps) | 2 codes (21 ps) | 15 ps (dither) |

The steady case at 1.71 V spreads the data code over 2 codes (21 ps) and the master over 4 codes.
At 1.80 V the data code hunts over 6 codes (60 to 66 from the trained 61) with a period of about
120 words, so the step-up figure is this hunting more than a lag. It comes with the link's
drift at that point: the receiver-output crossings of DQ and DQS move 47 ps earlier on rising
edges and 27 ps on falling ones (pad and receiver together), which adds about 20 ps of pulse-width
distortion and strobe duty error. With the link's drift figures set to zero the same loop spreads
over 2 codes at 1.80 V. The loop's gains are the logic's (`rtl/dqslice_params.svh`); the model
changes none of them.
