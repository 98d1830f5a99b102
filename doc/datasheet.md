# Outdriftslice datasheet

Outdriftslice receives one DQ bit and its strobe DQS at 2.0 Gb/s (UI = 500 ps) over a 40 Ω link
terminated to ground. The transmit half (serialiser and N-over-N driver) stands in for the DRAM and
is part of every lane run. On the receive side, identical receivers carry DQ and DQS, and the DQ delay line (`sdl_dq`) is
built from the strobe delay line's (sdl) own sub-circuits with one section, so that common drift
cancels. The DQS line's data and edge taps clock a
divide-by-two phase generator, whose four data and four edge clocks drive eight StrongARM samplers.
A two-step deserialiser retimes their outputs to rclk (250 MHz) and marks each new word with its
toggle bit. The strobe line's master section is locked one UI after its data section by the logic
through the `mpd_r` and `mpd_f` flops, so the master code minus the data code gives the codes per
UI while supply and temperature drift, and the edge code rides half of it above the data code.
The logic (`rtl/`) trains and tracks the codes with a quarter-rate Alexander phase detector, and
the transistor lane runs on the codes that the logic found on the bit-by-bit model.

The two delay lines are drawn (`layout/`, see Layout of the delay lines) and every bench that
holds them simulates Magic's extraction of their layout, capacitance only; every other block is
simulated from its schematic, with its estimated wire loads. A figure marked "extraction" comes
from a run with both lines extracted, one marked "schematic" from a run on the schematics (for
the block decks in Blocks, mostly from before the lines were drawn, as each table says). The
drift, idle and error-rate figures come from the model, which takes its parameters from block
simulations at the same corner, the delay lines' from their extraction. All runs are ngspice 45
on the SKY130 kit's device models.

## Lane

Run: bench `lane` of `signoff run signoff/outdriftslice.toml` in `.ci/run` on a fresh clone, which
calls `python3 -m outdrift.lane` at each corner; `make lane` runs the same script at tt. Source:
extraction: every block of the data path as transistors, the two delay lines from Magic's
extraction of their layout and every other block from its schematic. One burst carries an eight-edge preamble
with DQ low, 128 PRBS7 bits and a 16-edge postamble with DQ low. Every bit sent is compared by
position with the bits that deser hands out, and a bit not handed out counts as an error. The
strobe codes are those that the logic finds on the model at the same corner (see below). Every route between blocks carries its estimated wire load from the
route table `benches/lib/routes.spice`, which the lane, the block measurements and the block decks
include alike. The DQ delay line is the one-section `sdl_dq`, at fixed code 64. The figures are from bench `lane` of `signoff sim signoff/outdriftslice.toml lane model --corner tt,ss_cold,ss_hot,ff_hot` on fdf49dd,
outside CI, extraction (the ff_hot lane was run again alone after the machine's memory stopped the
first), and bench `lane` in `.ci/run` on a fresh clone of b49faed gave the same figures to the last printed digit; the
CPU and memory rows are from that CI run, stock ngspice build, five benches at once on one 8-core
machine.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 |  |
| bits sent / delivered / compared | 128 / 128 / 128 | 128 / 128 / 128 | 128 / 128 / 128 | 128 / 128 / 128 |  |
| eye height at the DQ receiver pad | 182.2 | 172.9 | 164.6 | 185.8 | mV |
| eye width at the DQ receiver output | 0.883 | 0.861 | 0.831 | 0.910 | UI |
| eye width at the samplers (dq − dqb) | 0.857 | 0.823 | 0.729 | 0.853 | UI |
| crossing spread at the samplers | 71.9 | 88.9 | 135.4 | 72.9 | ps |
| data clocks from the samplers' eye centre | -21.1 | -6.6 | -18.5 | -12.6 | ps |
| energy | 20.74 | 17.78 | 18.42 | 25.91 | pJ/bit |
| VREF (measured mid-swing) | 141.9 | 134.6 | 128.2 | 143.9 | mV |
| delay per fine code, the model's sdl deck | 5.43 | 9.88 | 8.82 | 2.93 | ps |
| codes per UI, the model's sdl deck | 92.2 | 50.6 | 56.7 | 170.8 |  |
| strobe data / edge / master fine code, trained by the logic | 26 / 69 / 113 | 43 / 67 / 91 | 36 / 65 / 94 | 49 / 130 / 212 |  |
| strobe data / edge tap, trained by the logic | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 3 |  |
| training words | 8700 | 11100 | 10050 | 5083 |  |
| DQ line fine code (tap 0) | 64 | 64 | 64 | 64 |  |
| master minus data, referred to equal codes, rise / fall | 14.1 / 13.5 | 13.1 / 15.6 | 6.1 / 8.1 | 4.0 / 6.2 | ps |
| model's eye at the receiver output | 0.922 | 0.912 | 0.920 | 0.914 | UI |
| model against the lane at the receiver output (model_agreement) | 4.4 | 5.9 | 10.7 | 0.5 | % |
| model's eye at the samplers, less the lane's | 0.066 | 0.010 | 0.133 | 0.062 | UI |
| UIs simulated in the lane run | 179 | 181 | 181 | 178 |  |
| CPU, whole bench / block figures / lane run | 1044 / 196 / 862 | 992 / 202 / 803 | 943 / 198 / 762 | 1019 / 182 / 857 | s |
| lane run CPU per simulated UI | 4.82 | 4.44 | 4.21 | 4.81 | s |
| peak memory: largest ngspice / bench process | 4168 / 183 | 4168 / 183 | 4168 / 180 | 4168 / 179 | MB |

| Row | Limit | Status |
|---|---|---|
| prbs_tt, prbs_tt_bits | 0 errors in at least 127 bits at tt | met: 0 in 128 |
| prbs, prbs_bits | 0 errors in at least 127 bits at every corner, codes from the logic | met: 0, 0, 0, 0 errors in 128 at tt, ss_cold, ss_hot and ff_hot |
| eye_height | at least 110 mV at ss_cold and ss_hot, extracted lane | met on the extracted lane: 172.9 and 164.6 mV |
| eye_width | at least 0.55 UI at ss_cold and ss_hot, extracted lane | met on the extracted lane: 0.861 and 0.831 UI |
| energy | at most 30 pJ/bit at tt | met: 20.74 pJ/bit |
| model_agreement | model within 20% of the lane on the eye width at the receiver output | met: 0.5 to 10.7% |

The eye height is the inner opening at the DQ receiver pad at the best phase, with the sent bits.
The eye width is the range of sampling phases at the DQ receiver output (threshold VDD/2) over which
every bit is on its right side. The samplers' eye is the same measure on dq − dqb (threshold 0),
and the crossing spread is the range of its zero crossings folded into one UI. The data clock
offset is how far the data samplers decide from the centre of that eye (their clock edges plus the
decision lag that the block decks measure). Energy is the integral of the power drawn from the
IP's 1.8 V and 0.6 V supplies over the 128 data bits, divided by 128. It counts both serialisers,
both drivers with their termination, both receivers, both delay lines with their three sections,
the phase generator, the samplers and the deserialiser, and excludes the bench sources and the
channel.

A transient simulation proves no low error rate, and ngspice's devices carry no noise in transient.
The bit count is what was compared.

![Eyes at tt and ss_cold](plots/eyes.png)

The eyes are folded over the 128 data bits of the tt and ss_cold lane runs outside signoff
(`python3 -m outdrift.lane --corner CORNER`, the same script and cells as CI), by
`doc/plots/plot_eye.py`.

### Codes from the logic

The bench measures the block figures of the model at the corner (see Model), trains the logic in
Icarus on the model from reset through its master lock, eye sweep and alignment
(`outdrift.train`), and runs the transistor lane at the trained taps and fine codes. The model's
eye widths at the receiver output and at the samplers are printed beside the lane's own. The
transmitter's registers power up in any state and send about one byte of stray bits some 2.5 ns
after the clocks start, so the phase generator's reset is released after that pulse has passed
the receive path and 1.5 ns before the preamble arrives, and every eye window opens after it.

## Model

The bit-by-bit model (`model/`) carries the link from the transmit pads to the samplers'
decisions. The DQ pad waveform is the sum of the driver, line, pad and ODT pulse responses of the
bits sent, and each transition's crossing of VREF is found by bisection. The receiver adds its
rising or falling delay, and the DQ path after the receiver adds a delay that depends on the
length of the run before the edge. The strobe passes the same pad and receiver figures, then the
sdl at its tap and fine code for rising and falling edges, the phase generator's delay and the
phase error of each of its four clocks, and the samplers' decision point. A sample reads the level
of dq − dqb at that moment, with 2 ps rms of clock jitter, 2 mV rms of pad noise and the
samplers' aperture drawn from a seeded generator. The master detectors read the master's edges
against `outd` with the two flip offsets measured at the corner, at the codes of
MASTER_LATENCY_CYCLES clk250 cycles before, as the logic's flops and synchroniser do. Drift interpolates every figure
between the corner and its drift points, which are the other end of the temperature range at the
corner's supply and the other end of the 5% supply step at its temperature (both ends at tt).
The Alexander rule and the loop updates (`model/loop.py`) repeat the logic's integer arithmetic
with the gains read from `rtl/dqslice_params.svh`.

Every figure comes from short decks of the sub-blocks at the corner (`model/decks.py`), run by the
bench that runs the model: the pad levels and pulse responses with the receivers on the pad
waveform, one sdl section at nine codes with its two parked sections cut to their input gates,
the DQ path after the receiver (with the one-section DQ line `sdl_dq`), the master detector
section, the phase generator at the drift points, and the link at the drift points
(`model_link_drift`: drivers, lines, pads, ODT and receivers with VDDQ stepping with VDD and VREF
kept at the corner's share of VDDQ), whose pad crossing, receiver and pad level shifts the model
adds to both lanes, rising and falling apart. deser's window for the edge clocks and its output delay are
typed in from the `deser.sp` runs at tt, and the samplers' decision points at the drift points
are held at the corner's; each figures file lists them as provisional
(`doc/notes/model-figures.md`).

The training runs the logic itself in Icarus on the model (`outdrift.train`, below), and the cases
start from its codes. Each case runs as its own process with a fixed seed:

- the −40 to 105 °C ramp over 1 ms, up and down (62 500 words each);
- the 5% supply step with a 100 ns linear edge, up and down inside the ±5% range;
- the instant step, up and down, which is reported and not judged;
- a 100 µs idle with the codes held while the ramp goes on, then a burst of 8 words compared with
  the words sent by position;
- the margin to an error rate of 1e-12, from the crossings of a 1016-bit PRBS7 burst at the samplers and a
  Gaussian of the clock jitter, the pad noise through the pad slope and the aperture. This is an
  estimate of the model with that noise and jitter, not a measured rate.

The error-rate estimate assumes 2 ps rms random jitter on every sampling clock edge (printed as
`ber_rj_ps`) and 2 mV rms noise at the receiver input (`ber_noise_mv`). The noise becomes time
through the slower of the two pad slopes (`ber_noise_ps`), and the samplers' aperture
(`ber_aperture_ps`) is added as a third Gaussian, all three in root sum of squares
(`ber_sigma_ps`, also printed as `jitter_sigma_ps`). The crossings themselves come from the
model's burst without random jitter, so their data-dependent spread is deterministic. The 1e-12
figure is extrapolated from Gaussian tails alone: a bit is wrong when either crossing beside its
sampling moment moves past it, with probability Q(gap / sigma) each, the rate is the mean of that
over the burst's bits, and the margin is the distance from the trained point to the nearer offset
where the rate passes 1e-12. For one edge alone this is its distance less 7.03 sigma
(Q(7.03) = 1e-12). No tail beyond the Gaussian (bounded or supply-induced jitter, crosstalk) is
in the estimate.

The figures below count both crossings beside a bit; the runs before took the mean over both
crossings' tails, half the rate, which moved the margin by about 0.1 sigma.

drift_margin is the smallest distance of a data sampler's decision from the nearer crossing at
the samplers over the ramp and step cases.

A transition that never crosses at dq − dqb in the DQ path deck is a lost edge, and every edge of
its class (direction and run length before it) is lost in the model: its errors are counted, the
decisions beside it get no margin, and the samplers' eye and the margin to 1e-12 are 0. A training
that the logic ends in `cal_fail` gives drift_margin 0 and counts the whole burst after idle as
errors (`training_failed = 1`). Only a failed simulation stops the bench, so a circuit slip that
closes the eye moves a row from pass to fail (the fault `model_phgen_copy`, below).

The cases also print the loops' lag and dither, which gate nothing: the largest distance of the
data sampling point from its settled place after the 100 ns step (raw and as a 24-word running
mean), the master's distance from one UI on the step, and the data code's spread over 6000 words
of steady traffic.

Runs: bench `model` of `signoff sim signoff/outdriftslice.toml lane model --corner tt,ss_cold,ss_hot,ff_hot` on fdf49dd, outside CI, block figures from the schematics and the delay
lines' extraction, and bench `model` in `.ci/run` on a fresh clone of b49faed gave the same figures to the last printed
digit; the CPU and memory rows are from that CI run, stock ngspice build. Ramps are 62 500 words, steps 2000 words, the idle case a 256-bit burst and the
error-rate estimate a 1016-bit PRBS7 burst.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| trained tap / data / edge / master code | 0 / 26 / 69 / 113 | 0 / 43 / 67 / 91 | 0 / 36 / 65 / 94 | 3 / 49 / 130 / 212 |  |
| training words | 8700 | 11100 | 10050 | 5083 |  |
| codes per UI | 92.2 | 50.6 | 56.7 | 170.8 |  |
| drift_margin | 0.353 | 0.215 | 0.221 | 0.285 | UI |
| ramp up / down | 0.393 / 0.396 | 0.281 / 0.244 | 0.221 / 0.300 | 0.285 / 0.319 | UI |
| supply step up / down | 0.380 / 0.353 | 0.296 / 0.215 | 0.355 / 0.320 | 0.403 / 0.403 | UI |
| instant step up / down (reported) | 0.380 / 0.364 | 0.296 / 0.215 | 0.355 / 0.329 | 0.399 / 0.402 | UI |
| DQ pad / receiver shift at the step's end, up | -7.9 / -11.8 | -13.5 / -24.9 | -10.3 / -16.1 | 0.0 / 0.0 | ps |
| DQ pad / receiver shift at the step's end, down | 10.3 / 15.5 | 0.0 / 0.0 | 0.0 / 0.0 | 6.2 / 6.9 | ps |
| edge-offset error, supply step up / down | 27.2 / 26.1 | 35.9 / 41.3 | 17.9 / 18.9 | 27.0 / 24.7 | ps |
| edge-offset error, ramp up / down | 25.7 / 24.4 | 28.1 / 38.4 | 32.7 / 11.6 | 15.5 / 15.5 | ps |
| data lag on the 100 ns step, up / down (24-word mean) | 14.2 / 20.3 | 41.9 / 33.4 | 12.3 / 20.3 | 12.4 / 16.4 | ps |
| master lag on the 100 ns step, up / down | 6.9 / 27.7 | 46.0 / 54.2 | 14.3 / 30.3 | 13.0 / 18.0 | ps |
| data code spread, 6000 steady words | 1 / 5.4 | 1 / 9.9 | 3 / 26.5 | 2 / 5.9 | codes / ps |
| first burst after 100 µs idle, bit errors | 0 | 0 | 0 | 0 | in 256 bits |
| margin to 1e-12 (model estimate) | 0.350 | 0.230 | 0.285 | 0.230 | UI |
| jitter sigma of that estimate | 5.8 | 6.9 | 5.6 | 14.1 | ps |
| model eye at the receiver output | 0.922 | 0.912 | 0.920 | 0.914 | UI |
| model eye at the samplers | 0.923 | 0.834 | 0.862 | 0.915 | UI |
| `mpd_r` / `mpd_f` flip offset from one UI | -28.4 / -9.4 | 5.9 / -1.6 | 0.3 / -3.4 | -19.7 / -5.5 | ps |
| CPU, whole bench | 321 | 299 | 302 | 253 | s |
| peak memory: largest ngspice / bench process | 1138 / 185 | 1138 / 186 | 1138 / 187 | 1138 / 189 | MB |

| Row | Limit | Status |
|---|---|---|
| drift_margin | at least 0.2 UI at every corner, model | met at every corner, 0.215 UI at ss_cold the least, 0.221 UI at ss_hot |
| idle_burst | no error in the first burst after 100 µs of idle, model | met at every corner |
| ber_margin (stretch) | at least 0.25 UI to 1e-12, model estimate | 0.350, 0.230, 0.285, 0.230 UI at tt, ss_cold, ss_hot and ff_hot |

At ss_hot the logic trained the data code two codes lower with the present receiver than with the
one before (36 against 38; the model's samplers' eye 0.862 UI in both), its steady spread grew from
1 to 3 codes and drift_margin there fell from 0.258 to 0.221 UI, on the ramp up (bench `model` at
ss_hot on 2f680e8, the receiver before, against the run above). Why the training lands two codes
lower has not been traced; the row holds with 0.021 UI to spare.

The edge-offset error is the largest distance of the edge code from half the codes per UI above
the data code, in time, through the step and ramp cases, against the 10 ps that the budget gives
the master loop; the master's lag on the step is held to 10 ps and the data code's lag to 25 ps,
its dither to 15 ps, all at ss_cold. The edge offset and the master's lag are over their lines
there (`edge_offset_budget` in `signoff/pending`), and so is the data code's lag as a 24-word
mean at ss_cold, 41.9 and 33.4 ps on the step up and down against 25 (`data_lag_budget`); its
spread is in `loop_dither`.
The `mpd_r` flip point sits 28 ps before one UI at ss_cold (see the strobe delay line), the edge
offset moves one unit a counted word, and the master waits for its own votes near lock. The
model's samplers' eye is wider than the lane's (see Lane), since its receiver delay does not
depend on the pad's slope and its superposed pulses place falling pad crossings up to 14 ps early
at tt.

The fault `tests/faults/model_phgen_copy.patch` (the phase generator's data copy drivers at
0.42/0.84 µm) gave drift_margin 0.085, 0, 0 and 0.132 UI at tt, ss_cold, ss_hot and ff_hot on a
patched copy of 98102be (fast build; at both slow corners the DQ path deck lost edges and training
ended in `cal_fail`), against 0.342, 0.304, 0.341 and 0.262 UI without it. CI plants it at every
corner: in `.ci/run` on a fresh clone of 86f3757 it failed drift_margin (0.111, 0, 0 and 0.154 UI at tt, ss_cold, ss_hot and ff_hot, training ending in `cal_fail` at both slow corners; faults check PASS, 3 of 3).

![Bathtub at the samplers](plots/bathtub.png)

The bathtub is the model's error rate against the sampling point's offset from the codes that the
logic trained, from the model bench's own tt and ss_cold runs (`bathtub.json` in each run folder,
drawn by `doc/plots/plot_bathtub.py`), so its legend shows the ber_margin row of those runs:
0.385 UI at tt and 0.285 UI at ss_cold, from the model bench in `.ci/run` on a fresh clone of
378835c (stock build).

## Logic

The slice logic is synthesisable SystemVerilog in `rtl/`, top `dqslice_logic`, on the word clock
with its gearbox stages on clk250. Its training, loops and register map are given under Register
map below. Yosys reads it with `read_slang` and synthesises it (9060 cells) with one ABC message
waived with its reason, and Icarus compiles it with `-Wall` silent (`tests/test_rtl_lint.py`).

The logic bench (`python3 -m outdrift.logicbench`, bench `logic`) runs the RTL in Icarus under
cocotb, closed around the model on the committed tt, ff_hot and ss_cold figures files in
`tests/cases/` (written by `python3 -m model.figures --corner CORNER --write ...` on ce66ee3,
from the schematics of that commit; `make figures` now measures them on the extracted delay
lines, and on the files it wrote with the code of b2eff32 (the cells of fdf49dd) 8 of the 36
cases miss, so the committed files stay:
`doc/notes/logic-figures-extracted.md` and `logic_figures` in `signoff/pending`). The bench
plays the DRAM and the controller: it announces each burst with `rd_en` at least 8 words ahead,
sends the logic's own `tx_d` bytes with an eight-edge preamble and a 16-edge postamble, and hands
the model's samples to the logic on an rclk that runs only while strobe edges pass, at the strobe
path's phase against clk250, with deser's outputs changing 0.30 to 0.55 ns after each rise. The
master detectors read the model's table of both flops at every master code for the present data
code, 7 ns after the master's lines change (the section and the detector flop, four clk250 cycles
from a decision to its own votes), so their readings repeat every strobe period as the flops' do;
in idle they hold their last level.
The reset test holds `rst_n` low with every other input unknown or toggling and counts unknown
output bits (`benches/logic/reset_tb.sv`).

Run: bench `logic` in `.ci/run` on a fresh clone of 378835c: 36 cases, 0 failures, 0 unknown outputs in reset, 2 budget lines missed (the ss_cold supply step's edge offset, up and down), 125 CPU s with the reset test. A case passes on its
own checks (words right, codes and lines as the rules say); a budget line that it measures and
misses is printed as `budget_miss` and counted in `budget_misses`, apart from its pass, and stands
in `signoff/pending`. The case figures below are from `signoff sim signoff/outdriftslice.toml
logic` on 0730e49 unless a row says otherwise.

| Case | Result |
|---|---|
| training from the worst start phase, tt figures (skew 430 ps) | trained in 9069 words: tap 0, data 68, edge 110, master 151, no word error |
| the same on ff_hot figures (skew 487 ps) | 5448 words: tap 1, data 83, edge 158, master 233, `master_limit` low |
| the same on ss_cold figures (skew 146 ps) | 11484 words: tap 0, data 25, edge 49, master 73 |
| no transitions, a closed eye, an eye the master cannot reach | `cal_fail` each, by the time-out or the sweep's choice |
| 100 µs idle | all three codes bit-identical over 6250 idle words, `mpd` held, first burst clean |
| transitionless words with DQS running | all three codes held over 64 words of zeros |
| one-word bursts with idle between them | every word right at the trained offset and at offsets 9 and 16 |
| bursts announced 0 to 15 words after a tap change | no tap change or `pg_rst` with `rd_en` high, no word lost |
| 5% supply step with 100 ns edges, down and up, at tt | no word error |
| temperature ramp at 145 °C/ms, 4000 words from 27 °C | no word error (the whole 62 500-word ramp is the model's case) |
| master loop with 20% more delay per code | master minus data 70.3 codes against 70.8 |
| drift beyond range, master driven to 255 | `drift_flag`, and `master_limit` with the data code held |
| override jump from 72 to 112 | one unit a word, 40 words |
| rclk swept over a whole period against clk250, deser at 300 and 550 ps | every burst right |
| a code step | one thermometer line a step |
| PRBS error injection | 6 flipped bits counted as 18 errors, three a flip as the self-synchronising checker gives |
| a strobe pulse lost in the edge section | recovered at the next gap's `pg_rst` |
| master at rest, data code held, detectors 7 ns and 3 ns behind | tt: 152 to 153 around a flip between 152 and 153; ss_cold: 72, the one zero-vote code of its zone |
| 5% supply step with a 100 ns edge at ss_cold, inside one 160-word burst | no word error; master within a code of its zone; edge offset up to 20.5 ps (up) and 35.1 ps (down) off half a UI against 10, a listed budget miss (30.1 and 19.1 ps when the case runs alone on 4c45ebf) |
| 3-word bursts with 60-word gaps under the ramp at ss_cold | master 71 to 72, edge offset error at most 4.6 ps (budget 10), lock error at most 18.1 ps (budget 20) |
| steady traffic at ss_cold, 2373 strobe words | data code 23 to 24, 5.9 ps peak off its mean (27.0 ps before the integrator shift) |
| retrain in idle from a master more than two UI above data code 0 | tt: 177 to N 87 against 85.0; ss_cold: 103 to N 49 against 47.1 |
| training with the flip points' zone widened (ff_hot +17 and −10 ps, ss_cold +10 ps each way) | trained, N within 2 of the link's |
| override of 40 codes written in idle, then a burst | edge minus data unchanged every word, inside deser's window |
| reset in a gap, then bursts | the next burst delivered whole (untrained, so in error), then trained again and clean |
| `rd_en` low for 1 to 16 words between 4-word bursts | no `pg_rst` runt (shortest 16 000 ps); none at 5 words, one word at 6, two words at 7 or more |
| ff_hot drift points reached over 400 words | N 145.0 and 141.9 against 153.4, master room 22 and 23 codes, no `master_limit` |
| training on 4-word bursts with 30-word gaps at ss_cold | trained in 92 400 words against the 120 000-word time-out |

The fault `tests/faults/logic_vote_without_transition.patch` (the phase detector votes on every
boundary, transition or not) took the bench to 17 failures of 36 on a copy of commit 0730e49;
CI plants it again.

![Training trace](plots/training.png)

The trace is the codes of the tt training case against words, from the logic bench's run above
(`doc/plots/plot_training.py`). The master locks at data code 0, the sweep runs over the eight
taps, and the slice settles at the lowest tap with a centre inside its window.

### Flow

`flow/run.sh WORKDIR` runs the logic through the stock OpenROAD flow (`$FLOW_HOME/Makefile`,
platform sky130hd, `flow/config.mk`) in `WORKDIR/orfs`, from the same `rtl/*.sv` and include folder
as the logic bench (Yosys's `read_slang`) to the routed, filled design and its GDS;
`python3 -m outdrift.flow FOLDER` (`make flow`, in `build/flow`) runs it on `NUM_CORES` cores (2 by default)
and reads the detailed router's metrics (`logs/.../5_2_route.json`), the final report's metrics
(`logs/.../6_report.json`) and `reports/.../6_corner_figures.rpt`, which `flow/final_figures.tcl`
writes in the final report step: every path group's worst slack and the power at each corner on
the extracted parasitics. The flow repairs and reports at two corners of the kit's Liberty: slow,
ss at -40 C and 1.60 V (below ss_cold's 1.71 V, the nearest slower library), and fast, ff at
-40 C and 1.95 V, with a 5% derate on every delay, early and late. `make lvs` is left out: as
installed, the sky130hd deck cannot read a resistor of the cells' CDL.

Constraints (`flow/constraints.sdc`): clk_word 16 ns and clk250 4 ns from one source, rclk 4 ns on
its own; deser's bytes arrive 0.30 to 0.55 ns after rclk rises and are taken on its fall; the
data and edge code lines, tap selects and `pg_rst` have a whole word to settle, the master's lines
a clk250 cycle (the master steps once a cycle); the controller's ports a quarter word each side,
`tx_d` 1 ns before ser8's clk250 edge. The FIFO's only crossing, rclk to clk250, keeps a bound of
4 ns without clock latency and no hold check (the Gray pointer into its synchroniser, and the
memory, which the read takes two clk250 edges after the pointer at the earliest); `mpd_r`,
`mpd_f` and `rst_n` are bounded to one clk250 cycle.

Run: `signoff sim signoff/outdriftslice.toml flow` on fdba77f (while the script was a bench of
the models configuration), 2 cores; a run of `flow/run.sh` on the same configuration on 4 cores
gave the same figures. The bench is not in the models configuration now, so CI does not run the
flow: at six times its CPU line it would hold one of CI's five bench slots for 38 minutes, and its
setup rows miss. Rows flow_routed, flow_setup and flow_hold stay in `signoff/pending` until the
logic is cut down and its setup paths are mended (`doc/notes/flow-setup-paths.md`).

| Figure | Value |
|---|---|
| detailed route violations, antenna nets | 0, 0 |
| worst setup slack, slow / fast corner | -28.40 / -3.64 ns (clk_word at slow, clk250 at fast) |
| worst hold slack, slow / fast corner | +0.126 / +0.068 ns |
| cells, area, utilisation | 21 794 (1810 registers, 10 072 logic cells, 5183 buffers, 407 clock tree cells, 4305 taps, 17 antenna diodes; fill aside), 167 502 um^2, 52.2% of a 567 x 566 um core |
| power at the SDC's clock rates, slow / fast, OpenSTA's default activity | 361 / 528 mW |
| CPU, wall time, largest process, 2 cores | 70.8 CPU min (50.7 of them in detailed routing, 7.5 in global routing, most of that its pin access), 38.1 min, 1368 MB |
| the same, 4 cores | 58.7 CPU min (41.3 in detailed routing), 19.8 min, 1576 MB |

The flow takes six times its 12 CPU minutes, most of it in detailed routing of this many cells.
Of the 5183 buffers, 909 buffer the ports, and the rest come from synthesis and from the
resizer's fan-out, slew and timing repair; repairing only the worst 5% of the failing endpoints
(TNS_END_PERCENT = 5, with SKIP_LAST_GASP) left the cells (21 799), the slack (-28.40 ns) and the
router's work as they were (19.3 min of 4 cores in detailed routing; 91.8 CPU min in all on a
machine busier than the 58.7 above), so it is no lever; fewer cells are, which the RTL fixes
above would give.

The setup misses are the logic's, not the constraints': the tracking loop's update after the
phase detector takes 44 ns at the slow corner in its 16 ns word, the master loop's clamp and
thermometer decode 28 ns in its 4 ns clk250 cycle, and the FIFO's write enable 3.8 ns after
deser's 0.55 ns in rclk's 2 ns half cycle (`doc/notes/flow-setup-paths.md`, with the fixes). The
power is a vectorless figure: every input toggles 0.1 times a clock cycle in OpenSTA's default,
propagated through the logic and its registers, where the codes move at most a unit a word; it is
no measurement of what the slice draws.

![Routed logic](plots/flow_layout.png)

met1 to met4 of the routed logic (`doc/plots/plot_flow_layout.py` on the flow's `6_final.gds`).

## Budgets

### Eye along the DQ path

The architecture holds the eye at both slow corners to 0.84 UI at the receiver output, 0.81 UI
after the DQ sdl and 0.80 UI at the samplers. The budget at the samplers rose from 0.76 UI when the
master loop's lag and dither entered the sampling-point budget. The lane columns below are from
bench `lane` of `signoff sim signoff/outdriftslice.toml lane model --corner tt,ss_cold,ss_hot,ff_hot` on fdf49dd (extraction, 128 bits); the DQ path deck's columns are from its runs before
the routes and with the receiver before the present one (schematic) and were not repeated.

| Point | Budget | ss_cold, lane | ss_hot, lane | ss_cold, DQ path deck | ss_hot, DQ path deck | ss_cold / ss_hot, `rx.sp` |
|---|---|---|---|---|---|---|
| receiver output | 0.84 UI | 0.861 | **0.831** | **0.839** | 0.854 | 0.860 / 0.869 |
| DQ sdl output at code 32 | 0.81 UI | | | 0.821 | 0.836 | |
| samplers' input, dq − dqb | 0.80 UI | 0.823 | **0.729** | 0.844 | 0.844 | |

CI's bench `lane` on 50a76c0, with the receiver before the present one, gave 0.861 and 0.827 UI at
the receiver output and 0.820 and 0.729 UI at the samplers. Before the routes, CI's run of b744661
gave 0.865 and 0.823 UI at the receiver output and 0.865 and 0.759 UI at the samplers. The DQ path deck
(`benches/blocks/dqpath.sp` through `python3 -m outdrift.path --corner CORNER`, 144 PRBS7 bits
from a bench source behind 40 Ω through the DQ line, pads and termination, run outside CI on the
present cells with the DQ sdl at the lane's code 32, schematic) measures the point after the DQ
sdl, which the lane does not save. It meets every point of the budget at both slow corners but
the receiver output at ss_cold, 0.839 UI against 0.84. With
the 32-stage delay line it gave 0.794 and 0.816 UI after the DQ sdl and 0.814 and 0.821 UI at the
samplers; with the DQ sdl at code 128, 0.781 and 0.784 UI after it (`doc/notes/dq-sdl-code.md`);
with the receiver before the present one, 0.754 and 0.671 UI (`doc/notes/dq-path-trace.md`).

Before the routes, the lane's samplers' eye at ss_hot stayed below the deck's. The lane's transmitter shortens the
ones at ss_hot (driver skew 10.5 ps, `doc/notes/txdrv-skew.md`) where the deck's bench source does
not, and between the receiver output and the samplers the lane shortens them further than the
deck does: in a lane run at ss_hot on the present cells outside CI (`signoff sim ... lane --corner
ss_hot`, 128 bits), the mean rising and falling crossings, folded into one UI, lie 17.1 ps apart
at the transmit pad, 15.7 ps at the receiver output and 38.8 ps at dq − dqb, where the deck's DQ
sdl and data copy add +3.2 and −5.2 ps. With the routes in and the lines on the schematic, the lane's samplers' eye at ss_hot
was within 0.01 UI of the deck's (0.838 against 0.844 UI, CI on 378835c), so the untraced part sat
on the unloaded routes (finding K2); on the extracted lines (CI on 50a76c0) it fell to 0.729 UI,
below the 0.80 UI budget (pending key eye_budget), and 0.729 UI with the present receiver. The
receiver output's eye at ss_hot, 0.831 UI, misses the 0.84 UI budget in the lane, where `rx.sp`
gives 0.869 UI on its own stimulus.

### Rise-fall delay difference

Rise-fall delay difference (pulse-width distortion), in ps. The block decks run each block on its
own stimulus; the DQ path deck runs the receiver, the DQ sdl at code 32 and the phase generator's
data copy in series on the pad waveform, and the strobe through its own receiver and sdl into the
dividers, on the final cells, and gives each block's added share.

| Block | Budget | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| rx | 10 | +0.3 | +7.3 | −0.2 | −5.5 | `rx.sp` |
| rx, added in the DQ path | 10 | +2.2 | **+12.9** | +3.0 | −5.6 | `dqpath.sp` |
| sdl, largest over its codes | 10 | 1.3 | 5.2 | 5.4 | 0.8 | `sdl.sp` |
| DQ sdl at code 32, added in the DQ path | 10 | −0.7 | +3.5 | +3.2 | −0.3 | `dqpath.sp` |
| phgen data path | 5 | **−6.8** | **−10.4** | −4.2 | **−6.3** | `phgen.sp` |
| phgen data copy, added in the DQ path | 5 | **−8.2** | **−11.1** | **−5.2** | **−7.2** | `dqpath.sp` |
| phgen divider inputs, data / edge | 5 | **−7.9 / −7.9** | **−10.2 / −10.2** | −4.4 / −4.4 | **−7.2 / −7.2** | `phgen.sp` |
| whole DQ path to the samplers | 25 | −2.9 | 9.3 | 4.5 | −9.8 | `dqpath.sp` |
| DQS duty error at the divider input, data / edge | 10 | 7.3 / 6.8 | −5.2 / −5.8 | 1.9 / 1.5 | **13.8 / 14.0** | `dqpath.sp` |

Every row is from the cells before the present receiver, schematic, outside CI (the DQ path deck
with the DQ sdl at code 32; `phgen.sp` with its stimulus through copies of the delay line's output
stage), except the `rx.sp` row, which is from the present receiver on fdf49dd; the DQ path deck has
not been run with the present receiver. With the
32-stage delay line the sdl's own deck gave 23.2 ps at ss_cold, the DQ sdl added +10.6 ps in the
DQ path at ss_cold, and the DQS duty error at the divider inputs was about −16 ps there: the
64-stage line meets its share at every corner (`doc/notes/sdl-fine-stages.md`). Still over: the
receiver's +12.9 ps at ss_cold on the real waveform, with the receiver before (+8.1 ps on its own deck then, +7.3 ps now, whose pad waveform
comes from the lane's driver); the phase generator's split, whose inverters rise slower than they
fall and which the delay line's present output stage no longer covers with a slow rise of its
own, on the data copy and at the divider inputs (`doc/notes/phgen-rise-fall.md`); and the DQS
duty error of 14 ps at ff_hot, where the split adds about 8 ps to the strobe's 6 ps. The whole
DQ path is within its 25 ps at every corner. At ss_cold the split's error offsets part of the
receiver's, which is why a data-copy-only fix tried there narrowed the samplers' eye and was not
taken. The first lane's figures were 84 ps for the whole DQ path and 80 ps of DQS duty error at
ss_cold.

### Energy

The lane gives each part its own supply source at the same voltage (`PARTS` in
`outdrift/lanedeck.py`), so the energy of each part comes from its own current over the 128 data
bits; the row energy is their sum. Run: bench `lane` of `signoff sim signoff/outdriftslice.toml lane model --corner tt,ss_cold,ss_hot,ff_hot` on fdf49dd, extraction (both delay lines
from their layout), 128 bits.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| serialisers | 0.423 | 0.366 | 0.393 | 0.511 | pJ/bit |
| drivers with termination | 2.395 | 2.074 | 1.765 | 2.700 | pJ/bit |
| receivers | 3.596 | 2.441 | 2.805 | 5.719 | pJ/bit |
| strobe delay line (three sections) | 10.530 | 9.589 | 9.958 | 12.530 | pJ/bit |
| DQ delay line (one section) | 2.007 | 1.807 | 1.889 | 2.294 | pJ/bit |
| phase generator | 1.260 | 1.049 | 1.129 | 1.526 | pJ/bit |
| samplers | 0.232 | 0.199 | 0.213 | 0.266 | pJ/bit |
| deserialiser | 0.286 | 0.245 | 0.258 | 0.358 | pJ/bit |
| outside every part | 0.005 | 0.005 | 0.005 | 0.008 | pJ/bit |
| total (row energy) | 20.735 | 17.777 | 18.415 | 25.912 | pJ/bit |

At tt the parts against the architecture's estimate, in mW at 2 Gb/s (pJ/bit × 2):

| Part | mW | Architecture's estimate, mW |
|---|---|---|
| two serialisers | 0.85 | 3 (with the pre-drivers, which are in txdrv here) |
| two drivers with termination, both rails | 4.79 | 5 |
| two receivers | **7.19** | 6 |
| strobe sdl (three sections) and DQ sdl_dq (data section) | 21.06 + 4.01 | 14 |
| phase generator and eight samplers | 2.52 + 0.46 | 6 |
| deser | 0.57 | 2 |
| bench loads outside every part | 0.01 | |
| total | 41.47 | 36 |

The two delay lines take most of the lane's energy and are over their estimate: the strobe line
runs three 64-stage sections at 1 GHz, and their drawn wire (a fine node carries about 6.3 fF
where the schematic estimated 3 fF) added about 2 pJ/bit at tt to the schematic's figure
(18.71 pJ/bit in CI on 378835c). The serialisers, the phase generator with the samplers and
deser come in under theirs. The two receivers are 1.19 mW over their 6 mW: each draws 3.50 mW at
tt on `rx.sp` since the preamplifier and the stages behind it took more current and a wider pair
for their matching at the slow corners (`doc/notes/rx-mismatch-slow-corners.md`; 2.97 mW each on
`rx.sp` and 6.13 mW for the two in the lane before). The row energy (at most 30 pJ/bit at tt) is met.

### CPU

CI runs the stock build of ngspice 45, on which every kit MOSFET instance carries its own copy of
the kit's models, so a run's set-up, memory and device load all grow with its MOSFET count. The
architecture's rebased budget holds a lane corner to 20 CPU minutes, a model corner to 6, a sweep
corner to 25, and the whole CI run to 50 minutes of wall time (60 the hard line). Every bench
prints its CPU and its peak memory (ngspice's program size after its last analysis, and for the
lane and model benches the peak resident size of their largest child and of their own process),
and `.ci/run` lists them at its end. It takes the number of benches at once from the largest
peak in `signoff/peaks` (a lane, 4310 MB), five on this 24 GB machine.

| Bench, CPU minutes a corner | Budget | CI on 378835c, schematic | CI on 50a76c0, extraction | CI on b49faed, extraction |
|---|---|---|---|---|
| lane | 20 | 14.1 to 15.4 | 18.7 to 21.1 | 15.7 to 17.4 |
| model | 6 | 3.5 to 4.0 | 4.4 to 5.7 | 4.2 to 5.4 |
| sdl_sweep | 25 | 20.8 to 21.7 | 30.0 to 31.6 | **26.2 to 26.8** |
| rx_pair (four corners), channel and logic, in all | 6 | | 3.3 (rx_pair at tt only) | **6.2** |

The levers, each measured on the stock build:

- The sweep gives its save list again after every `reset` and keeps the four vectors it writes
  instead of every node: 1.7 GB instead of about 5.9 GB, and a quarter less CPU (799 against
  601 s on the faster build at tt, the waveform files byte for byte the same;
  `doc/notes/sweep-saves.md`).
- The DQ line is the one-section `sdl_dq`: the lane holds 5002 MOSFETs instead of 6366 and
  4132 MB instead of 5206 (`doc/notes/sdl-dq.md`), so five benches run at once instead of four.
- The lane measures its corner's block figures only, without the model's drift decks (about 40
  CPU s a corner).
- Each energy part draws from its own source rather than through zero-volt sources in series,
  which had taken the ss_cold lane to four times the Newton iterations
  (`doc/notes/lane-energy-sources.md`).
- Runs in one folder share a `.spiceinit` written once and whole, and a run whose log lacks the
  compatibility mode fails (`doc/notes/spiceinit-race.md`).

- The whole run against the budget: CI on b49faed took 57.2 minutes of wall time, 7.2 minutes
  over the 50 aimed at and inside the 60-minute hard line; its benches printed 198 CPU minutes in
  all (faults check and `signoff/sdl.toml` not counted; the run's own CPU total was not measured)
  against the table's 290 (which also holds the flow's 12, not run in CI). By bench, the lane took
  15.7 to 17.4 CPU minutes a corner against 20, the sweep 26.2 to 26.8 against 25 (over at every
  corner by 1.2 to 1.8), the model 4.2 to 5.4 against 6, and rx_pair, now 50 samples at each of
  four corners (242.7 CPU s), with the channel and the logic bench 6.2 minutes against 6. CI on
  50a76c0 had taken 66.0 minutes of wall time and 273.7 CPU minutes, its lanes 18.7 to 21.1 and
  its sweeps 30.0 to 31.6 CPU minutes a corner on the same cells but the receiver; CPU seconds of
  one deck differ by up to two to one between runs as the machine's load differs. The
  sweeps start after the lanes, since memory holds CI to five benches at once, and set the wall
  time.
- With the delay lines extracted, the lane and the sweep went over their lines: Magic's extraction
  adds 16 436 wire capacitors to the strobe line and 4231 to the DQ line (4038 of the strobe
  line's under 0.01 fF), and on the sdl alone at tt (`sdl_code.sp`) they took 260 s where the same
  run with each net's wire lumped to vss took 151 s, the device load falling from 195 to 116 s.
  The project's reduction of Magic's extraction (`make pex`, `outdrift/pexreduce.py`, outside CI)
  was tried in the benches of `signoff/outdriftslice.toml` and taken out again: couplings under 0.1 fF or under 2% of both
  nets' capacitance are grounded onto both nets, the detector flops' couplings are kept, and the
  strobe line goes from 16 436 to 8087 capacitors. On the sweep at tt it took 1342 CPU s against
  1558 on Magic's own, steps within 0.45 ps and delays within 4.1 ps (stock build, 52b3ec0,
  `doc/notes/pex-reduction.md`), and the lane at tt 1062 against 1189 CPU s with the same eye; but
  at ss_cold it took drift_margin from 0.215 to 0.173 UI, below the row's 0.2 (CI on 0925a8d and
  the model bench side by side on both netlists), so every bench simulates Magic's own extraction
  again. The miss is still listed as
  `cpu_budget` in `signoff/pending`.

Fine units of two codes would take 1500 more MOSFETs out of the lane and 750 out of the sweep's
line, and with them about half of the units' wire capacitors; they are not built (see the strobe
delay line).

## Channel

Run: `signoff sim signoff/outdriftslice.toml channel --corner tt`. The channel is a fixed board
model, so it has no process corner.

| Figure | Value | Limit |
|---|---|---|
| DQ line insertion loss at 1 GHz, matched, pads excluded | 4.09 dB | 4.0 to 4.2 dB |
| transient pulse against the inverse FFT of S21, peak error | 0.88% | at most 5% |

Each line is a 25-section RLGC ladder (250 ps) with skin-effect and dielectric branches, followed by
an ideal T line for the bulk delay (250 ps for DQS, 320 ps for DQ, so DQ is 70 ps longer). Z0 is
40 Ω at high frequency and about 48 − 8j Ω at 1 GHz. Each end has 200 fF of pad and ESD.

![DQ line loss](plots/channel_loss.png)

## Blocks

Each figure below comes from the block's own deck, `python3 -m outdrift.run_block
benches/blocks/NAME.sp --corner CORNER`, on the schematic, unless it names a signoff bench. These
decks are first-cut checks and are not signoff rows, except `sdl_sweep` and `rx_pair`.

### Transmit

The serialiser, driver and termination are unchanged since the first lane except for the
serialiser's netlist, now built from small subcircuits with the same devices. The txdrv and odt
figures are from the first lane's runs of their decks; the ser8 deck was run again at all four
corners after the change and gave the same figures to the last printed digit.

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| txdrv pull-up / pull-down (Ω) | 40.1 / 40.7 | 44.2 / 39.6 | 55.6 / 58.6 | 42.1 / 47.1 | 30 to 65 |
| txdrv rise − fall delay (ps) | 1.3 | 11.1 | 10.5 | −11.0 | about 10 |
| odt resistance (Ω) | 40.0 | 43.5 | 49.6 | 37.5 | 36 to 50 |
| ser8 clock-to-out, spread over phases (ps) | 0.09 | 0.12 | 0.09 | 0.13 | 10 |
| ser8 latency, ck250 to the middle of d0 (ps) | 3452 | 3506 | 3510 | 3423 | |

### Receiver

Deck `benches/blocks/rx.sp`: a bench source drives the lane's driver, the DQ line, both pads and
the termination with 136 PRBS7 bits, VREF is the mid-swing from a DC run of the same link, and the
outputs carry the lane's loads. Delays run from the pad's VREF crossing to the output's VDD/2
crossing, over 66 edges.

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| delay rise / fall (ps) | 225.2 / 224.9 | 288.5 / 281.2 | 292.5 / 292.7 | 181.0 / 186.6 | under 300 |
| rise − fall (ps) | +0.3 | +7.3 | −0.2 | −5.5 | at most 10 |
| output eye (UI) | 0.890 | 0.860 | 0.869 | 0.897 | 0.82 at ss |
| spread of the delay over the 66 edges (ps) | 26.0 | 43.5 | 31.3 | 18.6 | |
| gain, pad to the self-biased outputs (dB) | 31.3 | 29.2 | 31.1 | 27.9 | 20 at ss |
| −3 dB bandwidth of the whole chain (GHz) | 4.03 | 1.74 | 3.06 | 4.81 | 1.4 at ss |
| gain / −3 dB bandwidth of the preamplifier (dB / GHz) | 10.1 / 4.52 | 11.4 / 3.32 | 10.2 / 2.97 | 8.0 / 6.52 | 1.4 GHz at ss |
| supply current (mA) / power (mW) | 1.95 / **3.50** | 1.40 / 2.39 | 1.59 / 2.72 | 2.95 / 5.58 | 3 mW at tt |

Run: `python3 -m outdrift.run_block benches/blocks/rx.sp --corner CORNER` on fdf49dd, schematic,
outside CI. The receiver is a preamplifier with poly loads, a second PMOS pair with plain diode
loads, a symmetric converter with 1:1 copies, self-biased inverters with low-threshold NMOS and
weak keepers between their outputs, and one output inverter. It draws 3.50 mW at tt, over its
3 mW share, for its matching at the slow corners (below). The receiver of 77b8637, with a 64 um
pair, low-threshold diodes and a 29 kohm reference, took 289.7 / 281.7 and 291.4 / 292.1 ps at
ss_cold and ss_hot, gave −0.2, +8.1, −0.7 and −7.2 ps of rise − fall and drew 2.97 mW at tt. The
one before that gave
+2.3, +4.3, +7.1 and −9.6 ps of rise − fall, an eye of 0.873, 0.851, 0.824 and 0.884 UI and a
delay of up to 356 ps at the slow corners on the same deck; the first receiver gave −9.7, −58.9,
−15.6 and +38.3 ps of rise − fall (design notes `doc/notes/rx-second-stage-memory.md`,
`doc/notes/rx-rise-fall-corners.md`, `doc/notes/rx-slow-corners.md`).

Bench `rx_pair` (`benches/rx_pair.sp`, signoff, 50 fixed-seed mismatch samples at each of tt,
ss_cold, ss_hot and ff_hot, 5 rising and 5 falling pad edges a sample): each receiver's true output drives a copy of the sdl's input
inverter (0.6/1.43 um, held to `cells/sdl.spice` by `tests/test_rxpair.py`) and the route
`route_rx_sdl`, and its complementary output the lane's 1/2 um inverter and the same route. Both
receivers hang on one pad node, which carries both receivers' input loads. The post script
`python3 -m outdrift.rxpair` pairs each receiver's output edge k with pad edge k and fails on a
missing, extra or reversed edge. The former load (a 0.6/1.6 um inverter and 20 fF) gave the same
within 0.01 ps, and a second driver, pad, line and ODT for the DQS receiver moved the worst sample
by about 0.3 ps (`doc/notes/rx-pair-load.md`, on the receiver before).

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| worst of the 50 samples (ps), sample | 14.90, 47 | 20.44, 47 | 20.44, 47 | 14.48, 50 | 25 (row rx_mismatch) |
| samples over 25 ps | 0 | 0 | 0 | 0 | |
| sigma, rising / falling edges (ps) | 6.89 / 6.05 | 8.60 / 7.31 | 9.23 / 8.26 | 6.43 / 6.03 | |

Run: `signoff sim signoff/outdriftslice.toml rx_pair --corner CORNER --samples 50` on fdf49dd,
schematic receivers, untrimmed, outside CI; the row is met at every corner. The receiver before
(77b8637) gave 21.38, 28.33, 27.54 and 19.75 ps and missed the row at ss_cold and ss_hot, with 4
and 3 samples over and a sigma of 13.9 and 14.0 ps on rising edges; the design note
`doc/notes/rx-mismatch-slow-corners.md` gives the cause, the attempts and the fix. Over 300
fixed-seed samples at tt (`make rx-pair-300`, below) the present receiver gives 19.38 ps worst.

### Strobe delay line

Bench `sdl_sweep` (`benches/sdl_sweep.sp`, signoff): one transient steps every fine code of the
data and edge sections together, one code a DQS period, with the master section parked (its
design is the data section's), then runs 16 tap segments in idle gaps: taps 0 to 7 with both
sections at code 255, then taps 7 to 0 at code 0. Each section's thermometer lines are timed from
its own first fine node and stage delays for the same input edge (two pilot runs at code 0 and
with every line on), and the deck stops when a line would switch within 100 ps of its node's
crossings. The post script `python3 -m outdrift.sweep` pairs every output edge with its input edge
and forms the figures: the step is the largest change of delay between neighbouring codes of
either section on either edge, and each selector's coarse gap (tap k+1 at code 0 less tap k at
code 255) on both edges; the range is the longest mean delay less the shortest. It fails on a
missing or unpaired edge and on a first rising step that is not positive.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| largest step (ps) | 7.04 | 12.93 | 10.80 | 4.12 | 15 (row delay_step) |
| smallest fine step (ps) | 4.27 | 7.49 | 6.22 | 2.00 | |
| first step, data rise / fall (ps) | 5.17 / 6.72 | 9.54 / 10.49 | 7.96 / 9.89 | 3.28 / 3.61 | |
| first step, edge rise / fall (ps) | 5.07 / 6.83 | 9.38 / 10.30 | 8.32 / 9.97 | 3.41 / 3.79 | |
| largest coarse gap (ps) | −1227 | −2285 | −2025 | −628 | |
| mean step, data section (ps) | 5.47 | 9.92 | 8.86 | 2.97 | |
| range (ps) | 2450 | 3875 | 3635 | 1639 | 500 at ff_hot (row delay_range) |
| rise − fall, largest (ps) | 25.9 | 79.6 | 41.9 | 22.7 | |
| codes per UI, N | 91.5 | 50.4 | 56.4 | 168.3 | |
| coarse step (ps / codes) | 167.1 / 30.6 | 233.6 / 23.5 | 223.7 / 25.3 | 129.3 / 43.5 | |
| reach ratio, window over coarse step | 4.43 | 7.50 | 6.75 | 1.35 | at least 1.33 |
| CPU (s) / peak memory (MB) | 1895 / 1755 | 1813 / 1755 | 1816 / 1755 | 1800 / 1755 | 1500 CPU s (architecture) |

Run: CI's `signoff run` in `.ci/run` on a fresh clone of 50a76c0, stock ngspice build, extraction: both delay lines from Magic's extraction of their
layout, every code of both sections and both codes at every tap. The same deck on the schematic
(CI on 378835c, with the schematics' estimated wire loads) gave a largest step of 7.17, 11.88,
11.76 and 4.48 ps, a range of 1781 ps at ff_hot and a reach ratio of 1.85 there, in 1247 to
1299 CPU s; on the extraction a fine node carries twice the wire that the schematic estimated
(see Layout of the delay lines), so each stage is slower, the steps at ss_cold and the coarse
steps grow and the ff_hot reach ratio falls to 1.35, just above its 1.33. The sweep's
rise − fall figure includes its own line switching (`doc/notes/sdl-sweep-bench.md`); on the
extraction it grew to 79.6 ps at ss_cold, which the block deck below has not been run on (see
`duty_budget` in `signoff/pending`). The extracted sweep costs 1800 to 1895 CPU s a corner
against its 1500 (`cpu_budget` in `signoff/pending`). Every coarse gap is negative, since the
fine span covers several coarse steps, so the largest step is a fine one. The sweep before its
schedule repair read the first rising step one code late (`doc/notes/sdl-sweep-schedule.md`).

The circuit fault is `rx_pair_width` (`tests/faults/rx_pair_width.patch`, the receiver's
preamplifier pair drawn 9.6 um wide instead of 96 um), aimed at bench `rx_pair`: planted in a copy
of fdf49dd and run with `signoff sim ... rx_pair --corner CORNER --samples 50`, it gave 38.4,
64.1, 51.0 and 36.5 ps of worst mismatch at tt, ss_cold, ss_hot and ff_hot against the row's
25 ps. It replaces an earlier fault on the delay line's unit size, which reran the code
sweep at every corner.

Deck `benches/blocks/sdl.sp`, codes 0, 1, 2, 127, 128, 129, 254 and 255 at tap 0, then the
data section at code 0 through taps 1 to 7:

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| delay at code 0, rise / fall (ps) | 3077 / 3074 | 3828 / 3825 | 4077 / 4082 | 2589 / 2584 | |
| fine span (ps) | 1514 | 2709 | 2449 | 846 | |
| largest step of the codes run (ps) | 6.5 | 11.2 | 11.3 | 3.6 | 13 at ss_cold |
| rise − fall at tap 0, largest (ps) | 2.7 | 4.5 | −7.0 | 5.7 | 10 |
| rise − fall at code 0, largest over the taps (ps) | 11.2 | 13.5 | −13.1 | 7.0 | 10 |
| slowest fine-stage edge, 20 to 80%, all units on (ps) | 62 | 81 | 97 | 51 | 350 at ss_cold |
| three sections at code 128 (mW) | 18.8 | 17.8 | 18.6 | 20.4 | |
| codes per UI, N | 84.2 | 47.1 | 52.1 | 150.8 | |
| window of data codes, 255 − N − 28 | 142.8 | 179.9 | 174.9 | 76.2 | |
| coarse step, largest (ps / codes) | 166 / 28.0 | 212 / 20.0 | 215 / 22.4 | 134 / 40.6 | |
| window over coarse step | 5.09 | 9.01 | 7.82 | 1.88 | at least 1.33 |
| code-0 delay at tap 7 (ps) | 4197 | 5253 | 5537 | 3519 | |
| master minus data at equal codes, rise / fall (ps) | −0.01 / 0.00 | −0.03 / −0.01 | −0.02 / 0.01 | 0.01 / 0.01 | |

Run outside CI (`python3 -m outdrift.run_block benches/blocks/sdl.sp --corner CORNER`), schematic,
64 fine stages, with the present 1.28 µm units and 0.6/1.43 µm coarse cell but before the section
enables and the two-flop detector, which were added in parallel and whose own runs of this deck
at tt and ff_hot (on the earlier units) moved the rise − fall difference at tap 0 by 0.5 and
1.0 ps. The deck was not rerun on the merged cell. On the merged cell the lane's own sdl deck in CI's run
of b081be5 gives 154.6 codes per UI at ff_hot and taps 117.7 to 921.0 ps after tap 0, a mean
coarse step of 131.6 ps or 40.7 codes, so a window of 72 codes, 1.78 times that mean step. With 1.22 µm units and a
0.42/1.0 µm cell the same deck gave a window of 57 codes against a coarse step of 59 codes at
ff_hot, too narrow for some start phases (`doc/notes/sdl-reach.md`). The rise − fall difference
over the taps comes from the unselected taps' edges in the selector tree and was 16.4 ps at
ss_cold before that change as well. The 32-stage line before it gave 3.1 / 23.2 / 9.5 / 7.1 ps
of rise − fall and 15.1 mW at tt on the same deck (`doc/notes/sdl-fine-stages.md`).
`signoff sim signoff/outdriftslice.toml sdl_sweep --corner ss_hot` on these cells gave a largest
step of 11.5 ps and a range of 3907 ps; the sweep table above is CI's run of the cells before.

One sdl instance holds about 2100 MOSFETs and 766 MIM capacitors: one stands in for a fine stage's gate
on the edge tap's dummy, and each of the three sections has 255 units on 64 stages, at most four
a node. Each unit is a 1.28 µm cap_mim_m3_1 capacitor, a minimum NMOS switch to ground and a
minimum PMOS across the unit that shorts it while its line is low.

#### Fine units

The units stay one a code. A section with units of two codes was worked out from the sweep's
single-unit steps (`doc/notes/sdl-fine-units.md`): 126 doubles of two unit squares with one switch
and one short of twice the width, two odd units on nodes 63 and 64 and two singles for codes 254
and 255, 130 lines a section and 750 fewer MOSFETs in the strobe line (1500 in the lane). Emulated
on the present cell with the scheme's line patterns (one section at static codes, fast build,
978bab0), its steps lie between 9.16 and 11.93 ps at ss_cold and 7.02 and 12.44 ps at ss_hot with
a 2 ps time-step ceiling, and between 2.57 and 4.24 ps over all 255 codes at ff_hot. On the sweep's
10 ps ceiling the same runs read up to 13.41 ps at ss_cold, over the architecture's 13 ps line,
since each delay there carries about ±1 ps of time-step error; the present units read 11.88 ps
there. A fresh reading of the scheme (U1 to U6 in `doc/design_review.rst`) found that an
odd-to-even update switches two lines on nodes far apart, so one strobe edge sees the code one
below where it started (a 23.9 ps jump at ss_cold), that its decode above code 252 must be a
table, and that it doubles the rise − fall of an unpaired double. The scheme therefore does not
meet the step rules in the sweep as it measures, and its faults are not settled; it stands in
`signoff/pending` (`sdl_fine_units`) with what a build must carry.

#### Section enables

`en_d`, `en_e` and `en_m` stop a fine section: its input inverter is a NAND2 of the tap and the
enable, so a disabled chain rests with its output low while its input gate still loads the tap
(`doc/notes/sdl-enables.md`). The strobe instance runs all three sections and the DQ instance its
data section only. In the lane at tt, same burst and codes, outside CI, the energy fell from 20.66
to 18.51 pJ/bit; the transient's CPU did not fall (see CPU).

#### Master phase detector

The figures below are schematic runs. On the drawn line the model bench's detector deck (the
extracted detector alone, the master sliding 2 ps a period over 72 periods) gives the flip points
in the Model table, and the flop's layout is in `doc/notes/sdl-detector-layout.md`.

Two flops of one circuit: `mpd_r` takes the master on the rise of `outd` and reads 1 when the
master lags more than one UI, `mpd_f` takes it on the fall and reads 1 when it lags less. The
master and `outd` reach each flop through equal inverters with equal loads, and each flop decides
in a race of the two inverted edges on series NMOS (`doc/notes/sdl-master-detector.md`). A duty
error of `outd` moves the two flip points apart, one each way, and the loop, which sums both
votes, rests between them.

Deck `benches/blocks/sdl_mpd.sp` with the strobe as the lane delivers it (a 1 GHz DQS behind
100 Ω through `txdrv`, the DQS line with its pads, `odt` and `rx` against the link's mid-swing,
then `route_rx_sdl`), data section at tap 0 and code 0, master code bisected for each flop by
`python3 -m outdrift.mpd --corner CORNER`, schematic, present cells, outside CI, 6 strobe
periods read a run. A flip is the mean lag of the two codes that bracket it, so it carries half a
code step.

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| `mpd_r` flip, lag of the master's fall (ps) | 471.9 | 459.2 | 469.7 | 478.1 | |
| `mpd_r` flip (UI), error (ps) | 0.944, **−28.1** | 0.918, **−40.8** | 0.939, **−30.3** | 0.956, **−21.9** | ±20 |
| `mpd_f` flip, lag of the master's rise (ps) | 501.2 | 489.5 | 502.9 | 507.5 | |
| `mpd_f` flip (UI), error (ps) | 1.002, +1.2 | 0.979, −10.5 | 1.006, +2.9 | 1.015, +7.5 | ±20 |
| middle of the two flips, where the summed votes rest (ps) | 486.6 | 474.4 | 486.3 | 492.8 | |
| `outd` duty error, half of high minus low time (ps) | 10.4 | 10.7 | 18.4 | 13.6 | |
| `mpd_r` / `mpd_f` codes either side of the flip | 83, 84 / 88, 89 | 46, 47 / 49, 50 | 54, 55 / 58, 59 | 147, 148 / 156, 157 | |
| master minus data at equal codes, rise / fall (ps) | −0.13 / −0.06 | −0.07 / −0.10 | −0.05 / −0.09 | −0.14 / −0.17 | |
| mean step (ps) | 5.67 | 9.88 | 8.61 | 3.26 | |
| runs | 11 | 8 | 9 | 10 | |

The decision stage's series pull-up sets a trade-off that one size does not close. At the
minimum 0.42 µm the same deck gave flips within ±20 ps at tt, ss_cold and ss_hot (`mpd_r` −18.5,
−11.9, +5.0 ps; `mpd_f` +8.0, −2.8, +4.4 ps) and −21.7 / +20.0 ps at ff_hot, on the cell before
the reach change; but with the master 1.3 UI or more behind at ss_cold both flops read early, so a
loop summing them would run the master out to 255. At 1.26 µm every reading from 0.65 to 1.48 UI
is right at ss_cold, and the stronger pull-up raises the decision stage's threshold, so both flops
decide a little early and `mpd_r` flips 22 to 41 ps before one UI. The two sizes are the two
recorded attempts; the flip points stand in `signoff/pending` (`mpd_flip_points`) until a
decision stage with a fast pull-up that does not move its threshold is found.

Deck `benches/blocks/sdl_quiet.sp`, the first edge after a quiet spell against a settled edge:
the strobe instance with its data, edge and master sections at codes 32, 128 and 224 and the DQ
instance with its data section at the lane's code 32 and the other two disabled, both loaded from
the route table, tap 0. The transient starts from the operating point with the strobe input
resting low (no `uic`), the limit of an idle of any length, and runs ten 1 GHz periods; ten more
follow after 1 µs of idle. Each first edge is compared with period 10 of its own group. Breakpoint
sources hold the step at 4.1 ps or less while edges pass; halving their pitch moved no figure by
more than 0.42 ps, and the settled edges spread by 0.06 to 0.15 ps. Runs:
`python3 -m outdrift.run_block benches/blocks/sdl_quiet.sp --corner CORNER`, schematic, outside
CI, 20 rising and 20 falling input edges a run.

| First minus settled edge (ps), rise / fall | ss_cold, rest | ss_cold, 1 µs | ss_hot, rest | ss_hot, 1 µs | tt, rest | tt, 1 µs |
|---|---|---|---|---|---|---|
| data (32) | −3.28 / +0.22 | +0.47 / −0.15 | +2.06 / −0.59 | +1.04 / −0.50 | +0.87 / −0.74 | +0.32 / −0.76 |
| edge (128) | −3.45 / +0.40 | +0.53 / −0.07 | +2.38 / −0.58 | +1.22 / −0.48 | +0.79 / −0.71 | +0.34 / −0.75 |
| master (224) | −0.61 / +0.03 | +0.69 / −0.21 | +2.46 / −0.61 | +2.04 / −0.61 | +0.51 / −0.67 | +0.29 / −0.76 |
| DQ instance, data (32) | −2.21 / +0.70 | +0.51 / −0.14 | +2.84 / +0.06 | +0.85 / −0.50 | +1.54 / −0.52 | +0.29 / −0.75 |

The 2 ps aimed at is met at tt and after 1 µs at ss_cold, and missed from rest at both slow
corners (up to 3.45 ps early at ss_cold, 2.84 ps late at ss_hot) and after 1 µs on the master at
ss_hot (2.04 ps). The cause is the off unit's plate on a node that rests low: its PMOS short has no
gate drive there, so leakage sets the plate 449 mV above the node at ss_cold and 131 mV at ss_hot
at rest against about 210 mV in traffic, and the first rising edge errs along the chain in
opposite directions at the two corners. The DQ instance's disabled input gates add 0.8 ps from
rest, since their inner node is charged only by the first tap pulse. Both fixes (a complementary
short on each unit, a pull-up on the parked gates' inner node) are cell changes not yet made
(`doc/notes/sdl-first-edge.md`); `signoff/pending` keeps `sdl_first_edge`. The deck costs about
37 CPU minutes a corner (2119 to 2249 s), outside CI; ff_hot was not run.

### DQ delay line

`sdl_dq` (`cells/sdl_dq.spice`, written by `cells/sdl_gen.py` from the same functions as the sdl)
holds the strobe line's coarse chain with its 8 tap buffers and dummies, one 3-bit tap selector and
one fine section of 255 units with its enable. Gate dummies stand for the loads that the strobe
line's data path carries and the DQ line does not use: a second selector on the same select lines,
so the selected tap carries the same load; a running copy of the master section's input NAND2 and
first stage on the data tap; and the master detector's input inverter with its load on the output.
It holds 812 MOSFETs against the sdl's 2174, and the lane 5002 against 6366 with the whole copy it
replaces. Each file holds its own copies of the shared sub-circuits, named after its cell
(`sdl_fine` and `sdl_dq_fine`), so that each line can be drawn, checked and extracted alone.

`benches/blocks/sdl_dq.sp` (`python3 -m outdrift.sdldq --corner CORNER`, `make dq-line`) drives
both lines from one 1 GHz source through equal inverters and the receiver route, loads every output
as in the lane, and prints the DQ line's delay less the strobe line's data section at taps 0 and 7
and codes 0, 128 and 255, rise and fall, as the mean over settled edges of 15 ns runs. Runs on
d289466 (3d8494d at ff_hot), fast build, schematic:

| Corner | worst DQ − strobe data section | DQ line delay, tap 0 code 0 / tap 7 code 255 (rise) |
|---|---|---|
| tt | −0.015 ps | 3115 / 5753 ps |
| ss_cold | −0.031 ps | 3886 / 8024 ps |
| ss_hot | −0.014 ps | 4126 / 8034 ps |
| ff_hot | −0.007 ps | 2617 / 4396 ps |

The limit is 2 ps at every corner. In one-off copies at tt, leaving out the master input dummy made
the DQ line 26 to 31 ps early, and leaving out the dummy selector 19 to 23 ps early. The dummy
selector follows the DQ line's own select lines, so the match holds while the strobe's edge
selector sits on the data selector's tap, as in every lane run so far. From the rested operating
point the first edge of the DQ line matches the strobe data section's within 0.02 ps at tt, ss_cold
and ss_hot (a shortened copy of `sdl_quiet.sp` on 134bb71, fast build), so the 0.8 ps that the old
copy's parked input gates added is gone.

On the extraction (`python3 -m outdrift.sdldq --corner tt --netlist FILE`, FILE holding Magic's
extraction of both lines, stock build, tt only), the DQ line first came 10 to 14 ps late against
the strobe line's data section: the strobe line's data tap couples 2.27 fF to the edge tap's
track beside it, which switches with it, while the DQ line's data tap had static neighbours. With
the dummy selector's output run beside the DQ line's data tap over the same span (2.24 fF), the
worst difference is 2.10 ps (rise +1.69, fall −1.31 ps at tap 0 code 0; 69b676e), against the
2 ps limit; the rest is the DQ line's master input dummy, whose output couples 0.83 fF to its
data tap inside the taps block. It stays in `signoff/pending` as `dq_line_match`; the other
three corners were not run on the extraction. The lane runs the DQ line at fixed code 64
(`doc/notes/dq-line-code-extracted.md`).

The DQ line alone has its own row in `signoff/sdl.toml`, bench `dq_line` (`benches/dq_line.sp`):
Magic's extraction of `sdl_dq` at its fixed code 64 on tap 0, driven at 1 GHz through a copy of
the receiver's output inverter and the 20 fF receiver route and loaded by the phase generator's
split inverter and its 20 fF route. The row `dq_rise_fall` holds its rising less falling delay,
the mean over the third to fifth edge of each direction, to the duty table's 10 ps for the sdl at
any code in use. Runs: `FARM_NGSPICE=0 signoff sim signoff/sdl.toml dq_line --corner CORNER` on
c7d75aa with benches/dq_line.sp as committed there, stock build, extracted layout, 5 edges a direction:

| Corner | rise / fall delay | rise − fall | CPU | peak memory |
|---|---|---|---|---|
| tt | 4195.2 / 4187.9 ps | 7.27 ps | 24.0 s | 672 MB |
| ss_cold | 5501.8 / 5450.9 ps | 50.87 ps | 19.8 s | 672 MB |
| ss_hot | 5625.4 / 5611.1 ps | 14.34 ps | 18.9 s | 672 MB |
| ff_hot | 3386.7 / 3376.2 ps | 10.52 ps | 20.1 s | 672 MB |

The row is met at tt only, and stands in `signoff/pending` (`doc/notes/sdl-dq-rise-fall.md`).

### Layout of the delay lines

`layout/sdl_layout.py` (`make layout`, KLayout's Python module) draws both lines from the same
blocks on the kit's layers and writes `build/gds/sdl.gds` and `build/gds/sdl_dq.gds`, which are
build outputs and not committed: `layout/geometry.py` holds the rectangles, contacts, one
transistor and one MIM unit at a time and a row of transistors between a vss and a vdd rail;
`layout/taps.py` the coarse chain, tap buffers and both tap selectors; `layout/fine.py` one fine
section; `layout/detector.py` the master phase detector and the DQ line's detector input dummy.
The loops in these scripts place the units, stages and selectors; every device is drawn one
finger a device at the schematic's width, except the fine input NAND2's 4.68 µm enable NMOS
(four fingers of 1.17 µm, so the extraction holds 2186 MOSFETs in sdl against the schematic's
2174 and 818 in sdl_dq against 812).

![The strobe delay line's left end](plots/sdl_layout.png)

The plot shows the left end of `sdl`: the taps block (the chain row on top, the edge and data
selector rows below it), the channel that carries the taps and enables to the sections, and the
first stage columns of the data (bottom), edge and master (top) sections, each column with its
2 x 2 block of MIM units. `doc/plots/sdl_layout_full.png` shows the whole line, and
`doc/plots/plot_layout.py` (`make layout-plot`) draws both from the GDS.

Floorplan:

- Each fine section is one row of 64 stage columns at a pitch of 7.6 µm, the input NAND2 at its
  left end and the output inverter at its right. A column holds its stage inverter, the switch
  and short of its node's four units, and the node's four 1.28 µm cap_mim_m3_1 units in a 2 x 2
  block at 2.8 µm pitch over the transistors (a capm keeps 1.34 µm from any met3 not its own
  plate, capm.11). The node rises to met4 on its drain strap and feeds its four top plates from a
  met4 spine between the two unit columns, so every node of a section carries the same wire.
- The three sections are drawn alike and stacked with their columns aligned: data at the bottom,
  edge in the middle, master on top. Every code line runs down on met2 to the bottom edge: each
  column keeps eight pass tracks, which carry the code lines of the sections above it, and in the
  gap between two sections the lines step over to the pass tracks below in a staircase on met2
  that keeps their order, so no two cross. Pass positions that carry no line hold met2 tied to
  vss, so a node crosses the same metal in every section.
- The coarse chain and tap buffers sit in one row at a slot pitch of 4.4 µm; each selector's
  first-level pass gates sit at the same pitch under their tap buffers, so every tap wire is the
  same straight met3 line. The two selectors are drawn by one function. The data and edge taps'
  met3 tracks in the channel both span the data tap's run up to the master section, the edge
  tap's as a dead end, and the DQ line's data tap runs as far, so the taps carry the same wire.
- The master detector sits at the right end, level with the edge section's output, so that outd
  and outm reach it over wires of nearly equal length. The flop's two clock phases run on tracks
  3.7 µm apart and cross only at right angles (`doc/notes/sdl-detector-layout.md`).
- Supplies: met1 rails over the p and n taps in every row, met3 rails 1.2 µm wide over them in
  the fine sections, joined in every column, and met4 risers from every block's ends to two met3
  buses 2 µm wide along the top. The select lines, enables, 765 code lines and the detector
  outputs leave at the bottom edge; `in` at the left; `outd` and `oute` at the sections' right end.

| Figure | sdl | sdl_dq |
|---|---|---|
| size | 626.7 x 43.8 µm | 589.3 x 35.9 µm |
| area (signoff's `area_um2`) | 27 436 µm² | 21 172 µm² |
| fine section | 496.6 x 10.85 µm, 5388 µm², column pitch 7.6 µm | the same |
| MOSFETs / MIM units in the extraction | 2186 / 767 | 818 / 255 |
| wire capacitors in the extraction | 16 436 | 4234 |

Wire capacitance from Magic's extraction (`signoff extract signoff/sdl.toml` on the layout of
50a76c0, the sum of each net's `Cw` lines), against the estimated wire loads that the schematic
carried before the lines were drawn:

| Net | Extracted | Schematic's estimate |
|---|---|---|
| fine node n1 to n63, each section | 6.25 to 6.35 fF | 3 fF |
| fine node n64 (three units) | 5.88 fF | 3 fF |
| fine input node n0 | 2.68 fF | none |
| unit bottom plates | 1.42 to 2.32 fF | none |
| coarse chain nodes c0..c7, t0..t7 | 1.99 to 2.10 fF | 3 fF |
| tap buffer outputs tb0..tb7 | 5.26 to 5.38 fF | 3 fF |
| data / edge tap (sdl) | 11.09 / 11.73 fF | 4 fF |
| data tap (sdl_dq), with 2.24 fF to the dummy selector's output beside it | 11.37 fF | 4 fF |
| outd / oute / outm inside sdl | 4.37 / 3.94 / 6.53 fF | none (outm: a 20 fF stand-in, now a 3 x 3 µm MIM of 19.85 fF at tt) |
| code lines of the data / edge / master section | 1.23 to 1.25 / 4.70 to 4.78 / 7.33 to 8.14 fF | none |

A fine node carries twice the wire that the schematic estimated, so every stage is slower and
the fine step, coarse step and range grow (see the sweep above); the switched unit itself is the
same. Within a section the nodes differ by 0.1 fF, and the three sections by as little. The
extracted line is simulated in every bench that holds it (`lane`, `model`, `sdl_sweep`), and the
models configuration fails a bench whose netlist comes as the schematic (`outdrift/drawn.py`).

Analog configuration `signoff/sdl.toml`: both lines, zero DRC errors in KLayout's and Magic's
decks, LVS matched against `cells/sdl.spice` and `cells/sdl_dq.spice` (Magic and Netgen), and
the row `fine_overlap` on the extracted strobe line: bench `sdl_code` (`benches/sdl_code.sp`)
runs tap 0 at codes 0 and 255 and tap 1 at code 0, and the data section's range less the coarse
step must be at least −15 ps (the step limit of row delay_step), so that the fine codes reach
across a coarse step at every corner.

| Figure (bench `sdl_code`, extraction) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| delay at tap 0, code 0 (ps) | 3810 | 4810 | 5042 | 3162 |
| delay at tap 0, code 255 (ps) | 5203 | 7339 | 7302 | 3919 |
| data section's range (ps) | 1393 | 2529 | 2260 | 757 |
| mean step (ps) | 5.46 | 9.92 | 8.86 | 2.97 |
| coarse step, tap 0 to tap 1 (ps) | 152.0 | 194.3 | 198.6 | 126.6 |
| fine_overlap, range less coarse step (ps; row: at least −15) | 1241 | 2334 | 2061 | 630 |

Run: `signoff run signoff/sdl.toml` in `.ci/run` on a fresh clone of 50a76c0, stock build.

The layout fault `layout_unit_plate_open` (`tests/faults/layout_unit_plate_open.patch`, the via2
that joins a lower unit's plate to its switch left out in stage column 32 of every section) is
planted by CI in a copy, rebuilt with `make layout`, and must fail LVS (the faults check of
`signoff/sdl.toml` in Run times). Planted by hand in a copy of an earlier layout (cf2a629, with
`signoff run --only drc,lvs` on a scratch configuration of both lines) it gave 1853 nets in the
layout against 1847 in the schematic for sdl (6 floating plates) and 656 against 654 for sdl_dq,
with DRC still clean. The slips met while drawing are in
`doc/notes/sdl-layout-slips.md`.

### Phase generator

Deck `benches/blocks/phgen.sp`, inputs through copies of the sdl's last fine stage (1.5/5 µm, 12 fF)
and output stage (1.5/6 µm) with a 20 fF route, one rising and one falling data edge, present
cells, schematic, outside CI:

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| quadrature error (ps) | **12.8** | **17.2** | **11.6** | 9.4 | under 10 |
| ckd to ckd0 / dqin to dq (ps) | 389 / 407 | 494 / 511 | 516 / 525 | 327 / 351 | matched |
| change of those for 5% lower VDD (ps) | 36.9 / 36.0 | 70.7 / 66.2 | 51.8 / 47.7 | 22.8 / 22.6 | tracking |
| data path rise − fall (ps) | **−6.8** | **−10.4** | −4.2 | **−6.3** | at most 5 |
| data / edge divider input rise − fall (ps) | **−7.9 / −7.9** | **−10.2 / −10.2** | −4.4 / −4.4 | **−7.2 / −7.2** | at most 5 |
| power (mW), earlier stimulus | 3.16 | 2.74 | 2.93 | 3.73 | |

The deck's stimulus used to be a copy of the first lane's output stage, whose slow rise hid the
split's own rise-fall difference; with it the same cells read −0.9 / −0.9 / +2.7 / −0.6 ps on
the data path and 6.7 / 8.2 / 4.3 / 3.6 ps of quadrature error. The split's inverters rise slower
than they fall, and the delay line's present output stage hands them even edges
(`doc/notes/phgen-rise-fall.md`, which also records a wider input on the data copy that meets its
5 ps at every corner but narrows the samplers' eye by 0.015 to 0.020 UI; it is not in the cells).

### Samplers and deserialiser

The sampler is unchanged since the first lane. With the route table's loads on its clock, inputs
and both outputs, its deck (`benches/blocks/sampler.sp`, outside CI, schematic) gives a
clock-to-q with 50 mV of input of 296, 381, 387 and 255 ps at tt, ss_cold, ss_hot and ff_hot
(236, 299, 312 and 205 ps with the deck's earlier 5 and 10 fF loads).

Deck `benches/blocks/deser.sp` runs the real phase generator and samplers through two bursts (an
eight-edge preamble, 32 bits and a 16-edge postamble; then idle with a 2 ns phase generator reset,
and a burst of 8 bits) and checks 152 known samples, the toggle bit and the idle windows.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bits delivered in order | 40 of 40 | 40 of 40 | 40 of 40 | 40 of 40 |
| known samples wrong | 0 of 152 | 0 of 152 | 0 of 152 | 0 of 152 |
| rtog moves on rclk rises / in all | 11 / 11 | 11 / 11 | 11 / 11 | 11 / 11 |
| rclk to the 17 outputs (ps) | 372 to 412 | 495 to 551 | 482 to 541 | 301 to 333 |
| power (mW) | 0.69 | 0.61 | 0.64 | 0.84 |

Runs outside CI with the route table's loads and the edge strobe 250 ps after the data strobe,
schematic. The deck's `step1_hold_ps` at ss_hot reads −697.7 ps: with the heavier sampler outputs
s7's crossing falls after the deck's fixed 17.60 ns search start, and the same run's waveforms give
293.3 ps. Every byte of that run is right; the search window is not repaired yet.

deser hands out right bytes only while the edge clocks lie within a window after the data clocks.
Below it the frame register on `ckd1` takes the next sample of `cke1` (s5); above it the holding
latch for s0, which closes on `cke3`, passes the next frame's sample. Every margin that involves
an edge sample moves one for one with the offset, and the data side stays put. `python3 -m
outdrift.deserwin --corner CORNER` bisects both ends on `deser.sp` with the edge strobe's offset
as its parameter; each run checks every known sample, every bit in order and the toggle bit.

| Corner | lower end | upper end | runs |
|---|---|---|---|
| tt | −50 ps (−0.10 UI); −55 fails | 675 ps (1.35 UI); 682.5 fails | 20 |
| ss_cold | −50.6 ps (−0.10 UI); −53.75 fails | 741.25 ps (1.48 UI); 745 fails | 12 |
| ss_hot | −80 ps (−0.16 UI); −85 fails | 729.5 ps (1.46 UI); 733.4 fails | 17 |
| ff_hot | not bisected | not bisected | 1, at 250 ps, every byte right |

The ss_cold ends are from `FARM_NGSPICE=1 python3 -m outdrift.deserwin --corner ss_cold --jobs 1
--low -35 -60 --high 685 715` on the faster ngspice build, schematic, with deser.sp as committed
in this section's commit; the upper guess passed and the bracket moved out twice. At ss_cold
the window is as wide as tt's below and 66 ps wider above, so the model's window (tt's, −50 to
675 ps) lies inside it there. At 250 ps the margins that set the two ends are 293 and 418 ps at
ss_hot and 276 and 352 ps at ff_hot, against 274 and 370 ps at tt. At ff_hot the upper margin is
18 ps less than at tt, so its upper end may lie below the model's 675 ps; that is an estimate,
not a run, and `signoff/pending` keeps `deser_window` until those ends are bisected
(`doc/notes/deser-window.md`). The logic keeps the edge
code N/2, about 250 ps, above the data code, 300 ps inside the lower end and 425 ps inside the
upper one at tt.

The last bit of a burst leaves deser on the ninth strobe edge after its own, at every corner, so
the postamble is 16 edges (`doc/notes/deser-end-of-burst.md`).

## Crossed corners

Each block's own deck was run once, outside CI, at six crossings that the specification's ranges
allow and the locked corners do not hold (`make crossed`, table in `outdrift/corners.py`): slow
and cold at high supply (ss, 1.89/0.63 V, −40 °C, R and C high), fast and hot at low supply (ff,
1.71/0.57 V, 105 °C, R and C low), passives against transistors (ss at −40 °C with R and C low, ff
at 105 °C with R and C high) and the skewed processes cold at low supply (sf and fs, 1.71/0.57 V,
−40 °C). The locked corners stay as they are.

| Block and figure | ss −40 °C 1.89 V, RC high | ff 105 °C 1.71 V, RC low | ss −40 °C 1.71 V, RC low | ff 105 °C 1.89 V, RC high | sf −40 °C 1.71 V | fs −40 °C 1.71 V | Target |
|---|---|---|---|---|---|---|---|
| rx delay rise / fall (ps) | 246.3 / 241.8 | 198.8 / 199.3 | 273.5 / 267.0 | 204.7 / 212.7 | 251.1 / 243.8 | 233.6 / 230.7 | under 300 |
| rx rise − fall (ps) | +4.4 | −0.5 | +6.5 | −8.0 | +7.3 | +2.9 | at most 10 |
| rx output eye (UI) | 0.865 | 0.913 | 0.880 | 0.868 | 0.875 | 0.883 | |
| rx gain (dB) / bandwidth (GHz) | 35.3 / 3.31 | 25.5 / 4.39 | 24.9 / 1.89 | 30.9 / 4.29 | 28.3 / 2.82 | 30.6 / 3.15 | 20 / 1.4 |
| rx power (mW) | 3.40 | 4.15 | 2.81 | 4.44 | 2.43 | 3.05 | |
| txdrv pull-up / pull-down (Ω) | 37.0 / 34.7 | 46.1 / 47.2 | 44.5 / 39.7 | 40.6 / 42.9 | 36.2 / 33.6 | 42.2 / 37.6 | 30 to 65 |
| txdrv rise − fall delay (ps) | 2.1 | 0.3 | 6.6 | −3.9 | −4.0 | **11.7** | about 10 |
| odt resistance (Ω) | 43.5 | 37.5 | **33.0** | 49.4 | 37.8 | 37.8 | 36 to 50 |
| sdl largest step of the codes run (ps) | 10.6 | 4.0 | 6.5 | 6.5 | 7.6 | 6.4 | 15 |
| sdl fine span (ps) | 1948 | 882 | 1348 | 1396 | 1725 | 1484 | |
| sdl rise − fall, largest (ps) | 5.9 | 1.9 | 3.4 | 1.2 | 1.1 | 7.4 | 10 |
| sdl slowest fine-stage edge (ps), mpd early / late | 65, 0 / 1 | 54, 0 / 1 | 59, 0 / 1 | 64, 0 / 1 | 67, 0 / 1 | 59, 0 / 1 | 350 |
| phgen quadrature error (ps) | **15.7** | **10.4** | **17.2** | 9.4 | **22.7** | **10.4** | under 10 |
| phgen data path / divider input rise − fall (ps) | not run / **−10.3** | not run / **−6.9** | **−10.4 / −10.2** | **−6.3 / −7.2** | **−17.8 / −19.2** | not run / −3.3 | at most 5 |
| sampler clock-to-q, 50 mV (ps) | 255 | 233 | 299 | 204 | 245 | 264 | resolves |
| deser: bits delivered, samples wrong, rtog | all, 0, right | all, 0, right | all, 0, right | all, 0, right | all, 0, right | all, 0, right | |
| ser8 phase spread (ps), wrong bits at the pad | 0.10, 0 | 0.11, 0 | 0.12, 0 | 0.13, 0 | 0.13, 0 | 0.11, 0 | 10 |

Runs: `python3 -m outdrift.run_block benches/blocks/NAME.sp --corner x_...`, schematic, outside CI.
The sdl rows are from the present 64-stage cell, the rx rows from the present receiver cell (the
same cell as fdf49dd); the
phgen rows are from its deck with the stimulus through copies of the delay line's output stage:
x_sf_cold on the present cells, the ss and ff rows with low or high RC equal to the ss_cold and
ff_hot runs (the phase generator holds no kit resistor or capacitor), and the divider and
quadrature figures at the other three crossings from runs of the data-copy trial
(`doc/notes/phgen-rise-fall.md`), whose clock path is the present one; the data path there was
not run on the present cells. The other blocks' rows are from the runs before. Every block still
works at every crossing: every bit and sample is right, no strobe edge is lost and `mpd` reads
right. The receiver and the delay line meet their first-cut targets at every crossing; the
32-stage delay line before gave 24.5, 11.2 and 15.7 ps of rise − fall with its passives against
its transistors and at sf, −40 °C. First-cut targets are missed (bold): the termination at ss,
−40 °C with low resistance (poly's temperature coefficient and the low R corner together); the
driver's skew at fs, −40 °C; and the phase generator's quadrature and rise-fall difference, worst
at sf, −40 °C, where the slow NMOS and fast PMOS move the split's threshold. The misses stand in
`signoff/pending` as `crossed_corners`.

## Register map

The slice logic (`rtl/`, top `dqslice_logic`) is written and read on the word clock. A write takes
effect on the clk_word edge that samples `reg_we` high, and `reg_rdata` shows the addressed
register one word after `reg_addr` is set. Every field resets to the value given. Gains, limits and
time-outs are the localparams of `rtl/dqslice_params.svh`.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | control | rw | 0 retrain (reads 0), 1 prbs_tx, 2 prbs_check, 3 data_override, 4 edge_override, 5 master_override, 6 tap_override, 7 track_hold, 8 clear (reads 0) |
| 0x1 | status | ro | 7:0 status port, 11:8 training state |
| 0x2 | data | ro | 7:0 data fine code, 10:8 sel_d |
| 0x3 | edge | ro | 7:0 edge fine code, 10:8 sel_e |
| 0x4 | master | ro | 7:0 master fine code, 15:8 codes per UI taken at the master lock |
| 0x5 | data_target | rw | 7:0 data code override, 10:8 sel_d override |
| 0x6 | edge_target | rw | 7:0 edge code override, 10:8 sel_e override |
| 0x7 | master_target | rw | 7:0 master code override |
| 0x8 | gains | rw | 7:0 kp (reset TRACK_KP), 15:8 ki (reset TRACK_KI) |
| 0x9 | prbs_errors | ro | 15:0 PRBS7 checker errors, saturating |
| 0xA | range | ro | 7:0 lowest and 15:8 highest data code since tracking started |
| 0xB | training | ro | 4:0 bit offset, 15:8 coarse step in codes |
| 0xC | bounds | rw | 7:0 fewest codes per UI that the master lock accepts (reset MIN_PER_UI = 32), 15:8 most (reset MAX_PER_UI = 227, the largest N that leaves data codes from DRIFT_ROOM to 255 − N − DRIFT_ROOM) |
| 0xF | ident | ro | 0xD051 |

Writing 1 to retrain restarts training. The data code ramps to 0, tap 0 is set in the next gap,
and the master returns to MASTER_START and the edge offset to half of it before the master lock. Writing 1 to clear zeroes the error count, drift_flag and the code range.
An override ramps its fine code one unit a word towards the
target and holds it there, and stops the tracking loop for the data code. Tap overrides are
applied in the next gap. The status port carries trained (bit 0), locked (bit 1, the codes per UI
are taken), cal_fail (bit 2), drift_flag (bit 3, sticky until clear or retrain), master_limit
(bit 4, the master code at 0 or 255) and idle (bit 5). The training states are 0 home, 1 master
lock, 2 sweep, 3 tap change, 4 choice, 5 move, 6 settling, 7 alignment, 8 tracking and 9 failed.

Ports that differ from a plain word-clock output:

| Port | Reset | Note |
|---|---|---|
| tx_d | 0 | clk250, byte 0 of a word (bits 7:0, bit 0 first in time) one load cycle after the word edge |
| therm_d, therm_e | all off | word clock, one unit a word at most |
| therm_m | all off | registered on clk250 from the master's next code, so its lines move on the same edge as the master's code register and a step still changes one line |
| pg_rst | 0 | a plain register. It pulses for PG_RST_WORDS words in every gap in which `rd_en` stays low for 7 words or more, and ends on the first word edge that samples `rd_en` high, so every pulse is a whole number of words. A 6-word gap gives one word; a gap of 5 words or fewer gives no pulse and no tap change, so the controller's smallest gap for a tap change is 7 words |
| rx_valid | 0 | one word-clock cycle for each whole word in `rx_word` |

`rst_n` is applied and released only while the strobe is idle, that is with `rd_en` low and no
strobe edge for at least 16 clk250 cycles, so that rclk is stopped. A reset clears every code line
at once and its release moves the master and edge lines in one cycle, which a running strobe would
see as a glitch. The rclk flops of the receive FIFO reset asynchronously for the same reason: with
rclk stopped, no edge can meet the release. After reset the slice trains from home with no register
write. A testbench must drive `rst_n` high and then low, since a signal that starts low gives no
edge in simulation.

### Receive path

deser's bytes are written into an eight-entry FIFO on rclk's falling edge, 1.45 to 1.7 ns after
they change, and only when the toggle bit has moved. The write pointer crosses to clk250 in Gray
code through two flops. rclk and clk250 come from one source, so within a burst the FIFO's fill
moves only with the drift of the strobe path against clk250 (about 1 ns, a quarter of an entry)
and by the synchroniser's cycle, and eight entries (32 ns) hold that with room. A run of 16
clk250 cycles without a byte is idle. The first byte after idle is the one deser kept from the
burst before and is dropped. Assembly then skips the trained bit offset, builds 32 data and 32
edge samples a word, and hands each whole word to the word clock with `rx_valid`. The samples left
after the last whole word (the postamble) are dropped at the next idle. `rx_e[i]` is taken as the
edge sample between `rx_d[i]` and the next bit, which is what deser's wiring of the four data and
four edge phases gives.

### Training

Training starts after reset with no register write. The controller sends training bursts and
holds `rd_en` high from at least 8 words before each burst to its end. A gap is a time with
`rd_en` low and no strobe for 16 clk250 cycles. Each gap brings one `pg_rst` pulse, and a tap
changes only at that pulse.

| Step | What the logic does |
|---|---|
| home | data code ramped to 0 a unit a word, tap 0 in the next gap, master driven to MASTER_START (40) a unit a clk250 cycle, edge offset driven to 20 |
| master lock | data code 0, tap 0. The master votes from MASTER_START until a settled vote is zero or of the sign opposite to the one before, which marks the zone between the flip points; after MASTER_LOCK_WORDS (32) more counted words N is the master code, accepted only inside the bounds register |
| sweep | at each tap from 0 to 7 the data code runs over 0 to 255 − N, up at even taps and down at odd ones, one step each SWEEP_WORDS counted words after SWEEP_SETTLE words; edge code the data code plus an offset of N/2 |
| choice | the lowest tap with a centre inside 14 to 255 − N − 14 (DRIFT_ROOM), each tap keeping its lowest centre inside that window |
| move | tap set in the next gap, data code ramped to the centre |
| settling | loops running for SETTLE_WORDS words with transitions, so that the master and edge codes catch up with the move |
| alignment | ALIGN_WORD searched at the offsets 0 to 31 in the first 64 data samples after the leftover byte of each burst, up to ALIGN_TRIES bursts, loops running |
| tracking | second-order loop on the data code, edge code the data code plus an offset that follows (master − data) / 2, master loop running |

Each training burst must carry ALIGN_WORD (0x3A5CC5E1, bit 0 first) as its first word right after
the preamble, and words with transitions after it (PRBS7 or ALIGN_WORD repeated). Between the
preamble and the first data bit the samples hold the preamble zeros, so the bit offset is the
number of samples after the leftover byte that come before bit 0 of the first word. Training ends
in cal_fail when the master reaches 255 during the lock, when N falls outside the bounds register,
when no tap has a centre inside the window, when ALIGN_TRIES bursts miss the alignment word, or
when SWEEP_TIMEOUT_WORDS (120 000) word-clock cycles pass from reset or retrain. The time-out
allows for training bursts of 4 words or more with gaps of up to 30 words at every corner; in the
logic bench such traffic trained in 92 400 words at ss_cold.

The sweep's centre is where the summed Alexander votes turn from up to down while the code rises,
which places the edge samplers, N/2 above, on a crossing and the data samplers half a UI from it.
A verdict has a sign only when its summed votes reach SWEEP_MIN_VOTES either way, and a sign
counts once it holds for SWEEP_CONFIRM verdicts, so the random votes of a sampler that sits on a
crossing make no flip. The flip is placed midway between the last code of the old sign and the
first of the new. The turn from down to up (the data samplers on a crossing) is recorded
as well. The coarse step in codes is read from the first two neighbouring taps that both show a
flip, as the difference of their centres modulo N, a crossing standing for the centre N/2 above
it.

`rd_en` may fall with the burst's last word. The pulse then starts about five words later, after
the postamble, rclk's stop and the 16 idle cycles, so a gap in which `rd_en` rises again sooner
gets no pulse and no tap change.

### Loops

A word's vote is the sum over its 32 boundaries (the first of them with the previous word's last
bit, within one burst) of +1 where the edge sample equals the earlier bit and −1 where it equals
the later one, with none where the two bits are equal. On a word with at least one vote the
tracking loop computes integ = clamp(integ + ki·vote, ±TRACK_INTEG_MAX) and
phase = phase + kp·vote + (integ >> TRACK_INTEG_SHIFT), with TRACK_INTEG_SHIFT = 2 so that the
integrator does not wind up on the fractional residual, and one code step a whole
2^TRACK_FRAC_BITS of phase. The remainder stays inside one unit. A step blocked at the end of range (data code 255, master code
255 upwards, data or master code 0 downwards) clears both and raises drift_flag.

The master loop adds the two synchronised detector votes each clk250 cycle (mpd_r low +1, high
−1; mpd_f high +1, low −1). A step reaches its own votes MASTER_LATENCY_CYCLES (4) cycles after
the decision, through the thermometer register, the section (3 to 6 ns at ss_cold), the detector
flop and the two-flop synchroniser. A vote taken with no step in flight is settled and steps the
code one unit its way. A second step may go out while one is in flight only when the last
MASTER_AGREE_VOTES (3) settled votes and the present vote share one sign. Near lock every step
therefore waits for its own effect and the master rests between the last early and the first late
code; far from lock it slews two codes in four cycles. The logic bench measured the master's span
at rest with the data code held: 152 to 153 at tt, the last early and first late codes, and 72 at
ss_cold, the one zero-vote code of its zone (logic bench on 0730e49).

Votes count only while a word's count window is open and the receive FIFO's write pointer still
moves, and not for the first MASTER_BLANK_WORDS words of a burst. The window opens for four
cycles after a word with transitions and closes on the first cycle without a byte, so the
detectors' state after the strobe stops is never voted on. After the master lock the master is
held between data + N/2 and data + 3N/2, stepping one unit a cycle towards that band when outside
it.

The edge code is the data code plus an offset. Every move of the data code (tracking, the sweep,
home, an override) carries the edge code in the same word. The offset moves one unit a counted
word towards (master − data) / 2 and waits a word when the data code moves the same way, so the
edge code moves one line a word at most.

## Open items and their attempts

Each line of `signoff/pending` is listed here with the attempts at it that the design notes and
this datasheet record: what was changed, the run, and the figure it gave. Where fewer than three
attempts are recorded the count is given. What is written comes from the notes and runs named;
no further run was made for this list except where a run is named with its commit.

| Item | Attempts recorded (change, run, figure) | Count | What is left |
|---|---|---|---|
| `outdriftslice:spec:flow_setup` | The constraints were checked and the three failing paths traced (phase detector and tracking loop in clk_word, master clamp and thermometer decode in clk250, FIFO write enable in rclk); `signoff sim flow` on 2 cores on fdba77f gave −28.40, −25.03 and −2.18 ns (`flow-setup-paths.md`). No RTL change has been tried | 0 design changes | the RTL fixes listed in the note |
| `outdriftslice:spec:flow_routed`, `flow_hold`, `flow` | The flow runs outside CI: 0 router violations, 0 antenna nets, hold +0.126 / +0.068 ns, 70.8 CPU min on 2 cores and 58.7 on 4 (fdba77f) | 0 attempts at its CPU | a flow within 12 CPU min, and setup |
| `cpu_budget` | (1) Section enables in the lane: 1841 against 1826 CPU s, no gain; (2) master at rest in the sdl deck: 283 against 272 s, no gain; (3) the sdl deck's pulse schedule: block decks from 567 to 282–311 CPU s (`lane-routes-cpu.md`); (4) the DQ line cut to one section: 5002 MOSFETs in the lane instead of 6366; (5) each net's wire lumped to vss in the sdl alone, measured at 151 s against 260 s as extracted | 5 | fine units of two codes, fewer coupled wires in the fine sections |
| `crossed_corners` | The receiver's rise-fall in four steps (`rx-rise-fall-corners.md`), within 10 ps at all six, and within −8.0 to +7.3 ps after its matching repair (`rx-mismatch-slow-corners.md`); a wider data-copy input in the phase generator, tried and not taken (`phgen-rise-fall.md`) | 2 on the missing blocks (phgen 1, rx 1 step series) | ODT at ss −40 °C low R, driver skew at fs −40 °C, the phase generator's quadrature and divider input rise-fall |
| `eye_budget` | The DQ line's fixed code: at code 32 CI's lane on 947fdf3 gave 0.850 and 0.733 UI at the samplers at ss_cold and ss_hot (`dq-sdl-code.md`); at code 64 on the extraction, 0.820 and 0.729 UI (50a76c0). The code was moved for drift room, not for the eye (`dq-line-code-extracted.md`) | 0 aimed at the eye | 0.831 UI at ss_hot against 0.84 at the receiver output, 0.823 and 0.729 UI at the samplers against 0.80 (fdf49dd) |
| `duty_budget` | sdl: (1) tap buffer as two equal inverters; (2) 1.5/6 fine stage; (3) coarse cell capacitor 1.58 µm (`sdl-duty.md`), from 65 ps at ss_cold to 11.2, 13.5, −13.1 ps at code 0 over the taps. Phase generator: 1/2 µm input inverter and twin (fix), then a 1/2.35 µm data-copy input, which met 5 ps but narrowed the samplers' eye by 0.015 to 0.020 UI and was not taken. Receiver: four steps, +8.1 ps at ss_cold on its own deck, +7.3 ps after its matching repair | 3 on the sdl, 2 on the phase generator, 4 steps on the receiver | the selector tree's unselected taps, the phase generator's clock splits, DQS duty at ff_hot |
| `sdl_first_edge` | The cause traced to an off unit's plate floating on a node that rests low; the complementary short and the holding PMOS are written as fixes in `sdl-first-edge.md` and not built. The DQ line's parked input gates were removed with the one-section line (0.02 ps match on 134bb71) | 0 on the strobe line's cell | build the complementary short after review, rerun `sdl_quiet.sp` |
| `sdl_fine_units` | Emulated on the present cell on the faster build, schematic, 978bab0: ff_hot, ss_cold, ss_hot sweeps and step checks at 2 ps (11.93 ps at ss_cold at 2 ps, 12.68 ps at ss_hot at 10 ps, 13.41 ps read at ss_cold at 10 ps) (`sdl-fine-units.md`) | 1 scheme emulated | build, review U1 to U6 |
| `energy_parts` | The parts' rails moved to their own sources (`lane-energy-sources.md`), a measurement fix; section enables cut the lane's energy from 20.66 to 18.51 pJ/bit | 1 on the delay lines' power, 0 on the receivers' | 25.07 mW against 14 mW at tt for the delay lines, 7.19 mW against 6 mW for the receivers |
| `deser_window` | Not a design fault but runs owed: bisected at tt (20 runs), ss_cold (12) and ss_hot (17, `--jobs 2 --low -60 -80 --high 745 775`), faster build (Samplers and deserialiser) | 3 corners of 4 | ff_hot |
| `mpd_flip_points` | The detector flop redrawn with its clock phases apart (`sdl-detector-layout.md`): from stuck at both slow corners to +5.9 and +0.3 ps, −28.4 ps at tt | 1 redraw | `mpd_r` at tt, `make detector` on the extraction |
| `logic_figures` | `make figures` repaired to measure on the extracted lines; the files it wrote (code of b2eff32, cells of fdf49dd) fail 8 of 36 logic bench cases (`logic-figures-extracted.md`) | 0 | the detector's flip points, or the cases reviewed against the extraction |
| `edge_offset_budget` | The thermometer register moved to the next code (four cycles): master inside its zone, edge offset still 20.5 and 35.1 ps against 10 (`logic-supply-step-lag.md`) | 1 | a feed-forward of the offset, or a budget line for one unit a word |
| `model_sampler_eye` | None recorded beyond the cause named in the pending line (receiver delay independent of pad slope, superposed pulses) | 0 | a slope-dependent receiver delay in the model |
| `model_figures` | None recorded; deser's window and output delay remain typed in from tt | 0 | measured figures at each corner within the model's CPU line |
| `data_lag_budget` | None recorded beyond finding G2 (no feed-forward of the master's step to the data code, `doc/design_review.rst`) | 0 | 41.9 and 33.4 ps at ss_cold against 25 (fdf49dd) |
| `ber_margin` | The rate now counts both crossings beside a bit (this datasheet, Model). No design change recorded against it | 0 design changes | 0.230 and 0.230 UI at ss_cold and ff_hot against 0.25 |
| `loop_dither` | The model's lag and dither printed from the loop state (`model-loop-lag-dither.md`); with the link's drift figures set to zero the loop spreads over 2 codes at 1.80 V | 0 design changes | the dither as distance from the sampling point |
| `dq_line_match` | The dummy selector's output run beside the DQ line's data tap: from 10 to 14 ps late to 2.10 ps at tt (69b676e) | 1 | the master input dummy's 0.83 fF, the other corners |
| `sdl:spec:dq_rise_fall` | First run of the row (below, Strobe delay line); no change yet (`sdl-dq-rise-fall.md`) | 0 | trace the cause at ss_cold |

## Known weaknesses

- The sampling-point budget lines for the master loop (edge offset 10 ps, master lag 10 ps) are
  missed at ss_cold in the model and the logic bench (see Model and `signoff/pending`).
- The master detector's flip points depend strongly on its flop's own wire: the first drawn flop,
  with its two clock phases side by side, stuck at both slow corners, and the redrawn one moves
  its `mpd_r` flip by about 13 ps for each fF on a clock phase at ss_cold. On the extraction
  `mpd_r` sits about 28 ps before one UI at tt (see Model and `mpd_flip_points` in
  `signoff/pending`); `make detector` still bisects the schematic.
- With the delay lines extracted, the lane and the sweep cost more CPU than their lines in the
  architecture's budget, and the whole CI run takes longer (see CPU and Run times).
- The DQ line matches the strobe line's data section within 2.10 ps at tt on the extraction,
  against 2 ps; the other corners were not run on it.
- The flow script for the logic runs outside CI (`make flow`): it routes clean and meets hold,
  but misses setup in three RTL paths and takes six times its CPU line (see Flow).
- The sdl's rise-fall difference at code 0 reaches 11.2, 13.5 and −13.1 ps over the taps at tt,
  ss_cold and ss_hot against 10, from the unselected taps' edges in the selector tree; at tap 0 it
  is within 7.0 ps.
- Rise-fall shares over budget in the DQ path deck (see Budgets): the receiver's +12.9 ps at
  ss_cold, with the receiver before the present one (not rerun); the phase generator's split, −4.2 to −10.4 ps on the data copy and at the divider inputs
  at the four corners against 5, with a quadrature error of 9.4 to 17.2 ps against 10 on its own
  deck and up to 22.7 ps at sf, −40 °C; and 14 ps of DQS duty error at the divider inputs at ff_hot
  against 10. These decks were not rerun with the routes.
- deser's window for the edge clocks is bisected at tt (−0.10 to 1.35 UI), ss_cold (−0.10 to
  1.48 UI) and ss_hot (−0.16 to 1.46 UI) only; ff_hot is not bisected.
- The first strobe edge from the rested operating point is up to 3.45 ps early at ss_cold and
  2.84 ps late at ss_hot, and 2.04 ps late on the master after 1 µs at ss_hot, against the 2 ps
  aimed at: an off unit's plate floats on a node that rests low (see the strobe delay line). The
  DQ line now matches the strobe data section's first edge within 0.02 ps.
- The receiver pair meets its 25 ps on the fixed seeds by 4.6 ps at ss_cold and ss_hot (20.44 ps);
  its sigma there is 8.6 and 9.2 ps on rising edges.
- The receiver draws 3.50 mW at tt against its 3 mW share; its delay at ss_hot is 292.7 ps, 7 ps
  inside its 300 ps first-cut target, and its rise-fall difference at ss_cold is +7.3 ps against
  10 and −8.0 ps at ff, 105 °C, 1.89 V with R and C high (deck `rx.sp`, schematic).
- With the present receiver the logic trains the data code at ss_hot two codes lower than before
  and drift_margin there is 0.221 UI against 0.258 UI before; the cause is not traced (see Model).
- The NMOS-input sampler does not resolve 50 mV below about 0.7 V of common mode at ss_cold. The
  lane's samplers see full-swing dq and dqb, so the lane does not rely on it.
- deser has no reset and cannot tell idle from a pause, so the first word of a burst (the previous
  postamble's samples) is marked new too; the logic must drop it with the preamble.
- The model's samplers' eye is wider than the lane's by more than the 0.02 UI allowed at some
  corners, and the edge-offset error through the step and ramp cases, the data code's lag on the
  100 ns step, the master's lag and the data code's dither are over their budget lines (see Model
  and `signoff/pending`). The logic bench's ss_cold supply step gives the same edge-offset miss
  through the RTL.
- The stretch row ber_margin, a model estimate, is under 0.25 UI at some corners (see Model).
- The two delay lines draw more than the 14 mW of the architecture's energy estimate at tt (see
  Budgets); the row energy is met.
- deser's window and output delay in the model's figures are typed in from `deser.sp` runs at
  tt, and the samplers' decision points at the drift points are held at the corner's.
- Of the review of the logic as built (G1 to G7 in `doc/design_review.rst`), the lag on the 100 ns
  supply step at ss_cold (G2) is still past its 25 ps budget line in the model; no feed-forward
  of the data code from N is built.
- The fine sections keep one unit a code; units of two codes are worked out but not built (see
  the strobe delay line).
- The logic bench runs 4000 words of the temperature ramp at its 145 °C/ms rate through the RTL;
  the whole 1 ms ramp runs on the model's loop arithmetic only.

## Run times

`.ci/run` on a fresh clone of commit b49faed (with no `../shared` beside it, an empty HOME,
CI=true and the stock ngspice build), signoff running five benches at once on 8 cores and 24 GB:
57.2 minutes of wall time, exit 0; the run's own CPU total was not measured. Checks and verdicts
as printed: spec OPEN (18 of 21 items passed, 2554 s; the three flow rows, pending); faults PASS
(3 of 3 items passed, 562 s); drc PASS (2 of 2, 18 s); lvs PASS (2 of 2, 20 s); pex PASS (2 of
2, 20 s); spec OPEN (2 of 3 items passed, 247 s; dq_rise_fall, pending); faults PASS (1 of 1,
18 s); outdriftslice OPEN, sdl OPEN. The run before, on 50a76c0, took 66.0 minutes and 273.7 CPU
minutes.
The CPU and peak memory that each run printed:

| Bench | tt | ss_cold | ss_hot | ff_hot | Budget |
|---|---|---|---|---|---|
| lane, whole (block figures / transient), CPU s | 1044 / 196 / 862 | 992 / 202 / 803 | 943 / 198 / 762 | 1019 / 182 / 857 | 1200 |
| lane, peak MB: ngspice / largest child / bench | 4168 / 4160 / 183 | 4168 / 4160 / 183 | 4168 / 4160 / 180 | 4168 / 4160 / 179 | |
| model, whole, CPU s | 321 | 299 | 302 | 253 | 360 |
| model, peak MB: ngspice / largest child / bench | 1138 / 1132 / 185 | 1138 / 1132 / 186 | 1138 / 1132 / 187 | 1138 / 1132 / 189 | |
| sdl_sweep, CPU s / peak MB | 1605 / 1755 | 1579 / 1755 | 1584 / 1755 | 1573 / 1755 | 1500 |
| logic with its reset test, CPU s | 129.7 | | | | 300 |
| rx_pair, 50 samples, CPU s in all / largest sample / peak MB | 60.5 / 1.7 / 108.8 | 57.3 / 1.9 / 108.7 | 53.4 / 1.5 / 108.8 | 71.5 / 2.0 / 108.8 | |
| channel, CPU s / peak MB | 0.4 / 53.3 | | | | |

The four lanes and the tt sweep ran first, five at once, then the other three sweeps with the
model, logic and rx_pair benches; the faults check and `signoff/sdl.toml` (DRC, LVS, extraction,
bench `sdl_code` at four corners and the layout fault) followed.

Earlier CI runs, for comparison, all on the schematic delay lines: 378835c took 42.6 minutes of
wall time and 179.6 CPU minutes (a lane corner 844 to 925 CPU s, a sweep corner 1247 to 1299 s,
a model corner 207 to 241 s), 86f3757 44.4 minutes and 185.2 CPU minutes, e821839 105 minutes
and 419 CPU minutes with four benches at once, and 3709c43 80 minutes and 314 CPU minutes. A
run of 69b676e, the layout before its last DQ-line and model repairs, was stopped after its
lanes and sweeps (see `doc/notes/dq-line-code-extracted.md`).

## Release bars

`signoff run --release -j2 signoff/outdriftslice.toml` (the models configuration) was run once on
a fresh clone of c339a2c, after `make layout`, on the faster ngspice build (`FARM_NGSPICE=1`, so
its times are not CI's): 1 h 45 min of wall time on two cores, 12 914 CPU s of user time, peak
resident memory 4.26 GB. It ran every bench and exited 1 with `SIGNOFF FAIL outdriftslice (not
signed off)`: lock PASS (2 of 2), faults PASS (3 of 3, 954 s), spec FAIL (18 of 21, 5353 s). The
three failed items were flow_routed, flow_setup and flow_hold, which had no bench `flow` in that
commit; at a release an open row fails where an ordinary run reports it open. Every other row
gave the figures of CI's run of 50a76c0 (the same commit's design): the stretch row ber_margin was
printed as missed at ff_hot (0.23 UI against 0.25) and gates nothing. The project's own pending
keys (the budget lines of `signoff/pending` that are no row of the limits file) are not judged by
signoff, at a release or otherwise.

## Longer runs outside CI

These sweeps are longer than CI affords and run from the Makefile (`make long`, or one target at a
time). Every run here is on the fast ngspice build (`FARM_NGSPICE=1`), so its CPU figures are not
budget figures, with two runs at once (`LONG_JOBS=2`) on a machine shared with other work. The
code is that of commit fde1c99, with the delay lines from Magic's extraction (`make extracted`),
except `make rx-pair-300`, run again on fdf49dd with the present receiver.

| Target | What it runs | Limit | State |
|---|---|---|---|
| `make sweep-taps` | every fine code of the data and edge sections at every coarse tap, extracted strobe line (`benches/sdl_sweep_tap.sp`, one run a tap and corner, `python3 -m outdrift.sweeptap`) | largest step 15 ps | tt taps 0 to 5 run; tt taps 6 and 7, ss_cold, ss_hot and ff_hot not run |
| `make rx-pair-300` | bench `rx_pair` with 300 mismatch samples at tt (CI runs 50), summary by `python3 -m outdrift.rxpairmc` | worst mismatch 25 ps | run on fdf49dd; 19.38 ps worst, met |
| `make model-long` | the model's -40 to 105 C ramp over 100 us (ten times CI's rate) up and down, and a 10% supply step (1.71 to 1.89 V and back, 100 ns edge), on block figures measured on the extracted lines (`python3 -m model.long`) | 0.2 UI from the nearer eye edge | not run |

### Every fine code at every coarse tap

Command: `make sweep-taps LONG_CORNERS=tt LONG_JOBS=2`, stopped after taps 0 to 5 for lack of
time. Each tap's run was `python3 -m outdrift.sweeptap run --corner tt --tap K --netlist
build/extracted/lines.spice`, 256 codes of both sections and both edges, 2 x 256 x 2 delays a tap.
The corner's report (`sweeptap report`) needs all eight taps and failed on the missing ones, as
it should, so the figures below are per tap.

| tt, tap | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| largest fine step (ps) | 7.04 | 7.08 | 7.03 | 7.00 | 7.06 | **7.24** |
| where (section, edge, into code) | data rise, 16 | data fall, 3 | data rise, 16 | data rise, 6 | data rise, 22 | edge rise, 4 |
| smallest fine step (ps) | 4.27 | 4.10 | 4.21 | 4.22 | 3.27 | 1.73 |
| mean delay at code 0 / 255 (ps) | 3808 / 5203 | 3960 / 5355 | 4115 / 5509 | 4267 / 5661 | 4407 / 5800 | 4559 / 5952 |
| schedule margin (ps) | 184 | 192 | 164 | 168 | 194 | 196 |
| CPU s, fast build / peak MB | 1142 / 1756 | 1154 / 1756 | 1043 / 1756 | 1071 / 1756 | 1360 / 1756 | 1353 / 1756 |

The worst step over the six taps run is 7.24 ps (tap 5, edge section, rising edge into code 4)
against the 15 ps limit. No step is negative. The coarse step at code 0 is 139 to 155 ps, and the
fine span of each tap (about 1394 ps) covers many coarse steps, so neighbouring taps overlap and
leave no gap. Taps 6 and 7 at tt and every tap at ss_cold, ss_hot and ff_hot were not run, and the
slow corners, where CI's sweep at tap 0 gives the largest steps, are the ones that matter most.

### Receiver pair, 300 samples

Command: `make rx-pair-300 LONG_JOBS=2`, which runs `signoff sim signoff/outdriftslice.toml rx_pair
--corner tt --samples 300 -j 2` and then `python3 -m outdrift.rxpairmc` over the 300 sample
folders (worst mismatch and its sample, mean and sigma of the rising and falling mismatch, the
count over 25 ps), schematic receivers, 300 fixed-seed samples of 5 rising and 5 falling pad
edges each, run on fdf49dd. The worst mismatch is 19.38 ps (sample 291) against 25 ps, and no
sample is over 25 ps. The rising mismatch has a mean of −0.55 ps and a sigma of 7.08 ps, the
falling one +0.59 ps and 6.31 ps. The samples took 480 CPU s in all (FARM_NGSPICE=1), 108.8 MB
peak. The receiver before (fde1c99) gave 31.01 ps worst, 5 samples over 25 ps, with a sigma of
10.08 and 9.11 ps.

### Model drift at ten times the ramp rate and a 10% supply step

Command: `make model-long` (`python3 -m model.long --corner CORNER --netlist
build/extracted/lines.spice --jobs 2` at each corner). Not run, for lack of time. The defaults of
`model/cases.py` and `model/figures.py` are CI's, so the model bench gives the same figures.
